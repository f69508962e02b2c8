* weak bitline level of the write driver in test mode, against a cell at its write threshold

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

* d low drives bl against a cell that holds q high, d high drives blb
* against a cell that holds qb high; each word line is set below
vword0 wl0 0 0
vword1 wl1 0 0
xdrive0 bl0 blb0 low wen weak vdd vss write_driver
xcell0 bl0 blb0 wl0 vdd vss bitcell
xprecharge0 bl0 blb0 pre_n vdd precharge
xdrive1 bl1 blb1 high wen weak vdd vss write_driver
xcell1 bl1 blb1 wl1 vdd vss bitcell
xprecharge1 bl1 blb1 pre_n vdd precharge

* the extracted bitline with its column circuits, as in the code step
cbl0 bl0 vss 21f
cblb0 blb0 vss 21f
cbl1 bl1 vss 21f
cblb1 blb1 vss 21f

.nodeset v(xcell0.q)={vdd} v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell1.qb)={vdd}

.control
set num_threads=1
op
let supply = v(vdd)
let start = 0.5 * supply
set supply = "$&supply"
set start = "$&start"

* static threshold of each cell, its word line swept up in test mode with
* the other one closed; dc takes the sources at time zero, so precharge is
* held off and wen high for the sweeps
alter vprecharge pwl = [ 0 $supply ]
alter venable pwl = [ 0 $supply ]
dc vword0 $start $supply 0.002
meas dc trip0 when v(xcell0.q)=v(xcell0.qb) cross=1
set trip0 = "$&trip0"
dc vword1 $start $supply 0.002
meas dc trip1 when v(xcell1.qb)=v(xcell1.q) cross=1
set trip1 = "$&trip1"

* 5 mV (a third of a code) below its threshold the cell fights the driver
* for the whole write and holds, as the cell that sets the code does at the
* code below
let level0 = $trip0 - 0.005
let level1 = $trip1 - 0.005
alter vprecharge pwl = [ 0 0 0.1n 0 0.2n $supply ]
alter venable pwl = [ 0 0 1.1n 0 1.2n $supply ]
alter vword0 dc = $&level0
alter vword1 dc = $&level1
tran 0.1n 20n 0 0.1n

* settled 18.8 ns after wen, within 1 mV of the level 5 ns earlier
meas tran bl_early find v(bl0) at=15n
meas tran bl_level find v(bl0) at=20n
meas tran blb_early find v(blb1) at=15n
meas tran blb_level find v(blb1) at=20n
meas tran q_end find v(xcell0.q) at=20n
meas tran qb_end find v(xcell1.qb) at=20n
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
