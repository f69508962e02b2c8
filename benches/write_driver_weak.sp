* weak bitline level of the write driver in test mode, against a cell of the drawn array at its write threshold

vsupply vdd 0 {vdd}
vground vss 0 0

* controls through 1 kohm with 100 ps edges, as the code step times them:
* precharge lets go at 0.2 ns and wen rises at 1.2 ns, weak is high throughout
vprecharge pre_n_in 0 pwl(0 0 0.1n 0 0.2n {vdd})
rprecharge pre_n_in pre_n 1k
venable wen_in 0 pwl(0 0 1.1n 0 1.2n {vdd})
renable wen_in wen 1k
vweak weak_in 0 {vdd}
rweak weak_in weak 1k
vlow low_in 0 0
rlow low_in low 1k
vhigh high_in 0 {vdd}
rhigh high_in high 1k

* column 0 drives bl0 against the cell of row 0 that holds q high, column 1
* drives blb1 against the one that holds qb high; row 0 lies next to the
* drivers, its word line is set below, the other rows stay shut and the
* other columns' bitlines are held at vdd
vword wl0 0 0
xarray bl0 bl1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ blb0 blb1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vdd vss sram_array
xdrive0 bl0 blb0 low wen weak vdd vss write_driver
xdrive1 bl1 blb1 high wen weak vdd vss write_driver

.nodeset v(xarray.xcell_r0_c0.q)={vdd} v(xarray.xcell_r0_c0.qb)=0 v(xarray.xcell_r0_c1.q)=0 v(xarray.xcell_r0_c1.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(bl0) v(blb1) v(xarray.xcell_r0_c0.q) v(xarray.xcell_r0_c0.qb) v(xarray.xcell_r0_c1.q) v(xarray.xcell_r0_c1.qb)
op
let supply = v(vdd)
let start = 0.55 * supply
let stop = 0.85 * supply
set supply = "$&supply"
set start = "$&start"
set stop = "$&stop"

* static threshold of each cell, the word line swept up in test mode from
* 0.55 to 0.85 of vdd in 20 mV steps, then in 2 mV steps from 50 mV below
* the coarse flip, where the sweep's start still finds the cells unwritten,
* to one coarse step above it; dc takes the sources at time zero, so
* precharge is held off and wen high. KLU, which would halve the time,
* loses the cells' state between the steps of a sweep here
alter vprecharge pwl = [ 0 $supply ]
alter venable pwl = [ 0 $supply ]
dc vword $start $stop 0.02
meas dc coarse0 when v(xarray.xcell_r0_c0.q)=v(xarray.xcell_r0_c0.qb) fall=1
meas dc coarse1 when v(xarray.xcell_r0_c1.qb)=v(xarray.xcell_r0_c1.q) fall=1
let near = min(coarse0, coarse1) - 0.05
let far = max(coarse0, coarse1) + 0.025
set near = "$&near"
set far = "$&far"
dc vword $near $far 0.002
meas dc trip0 when v(xarray.xcell_r0_c0.q)=v(xarray.xcell_r0_c0.qb) fall=1
meas dc trip1 when v(xarray.xcell_r0_c1.qb)=v(xarray.xcell_r0_c1.q) fall=1
set trip0 = "$&trip0"
set trip1 = "$&trip1"

* 5 mV (a third of a code) below the lower threshold both cells fight the
* driver for the whole write and hold, as the cell that sets the code does
* at the code below the one that writes it
let level = min($trip0, $trip1) - 0.005
alter vprecharge pwl = [ 0 0 0.1n 0 0.2n $supply ]
alter venable pwl = [ 0 0 1.1n 0 1.2n $supply ]
alter vword dc = $&level
tran 0.1n 20n 0 0.2n

* settled 18.8 ns after wen, within 1 mV of the level 5 ns earlier
meas tran bl_early find v(bl0) at=15n
meas tran bl_level find v(bl0) at=20n
meas tran blb_early find v(blb1) at=15n
meas tran blb_level find v(blb1) at=20n
meas tran q_end find v(xarray.xcell_r0_c0.q) at=20n
meas tran qb_end find v(xarray.xcell_r0_c1.qb) at=20n
let held = (q_end gt 0.5 * $supply) and (qb_end gt 0.5 * $supply)
let settled = (abs(bl_level - bl_early) lt 1m) and (abs(blb_level - blb_early) lt 1m)
echo "trip_bl_v = $trip0"
echo "trip_blb_v = $trip1"
if held and settled
  echo "level_v = $&bl_level"
  echo "level_v = $&blb_level"
else
  echo "weak: a cell flipped or a bitline had not settled, no level"
end
.endc

.end
