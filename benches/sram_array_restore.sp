* precharge restore of discharged bitline pairs on the extracted sram_array

vdd vdd 0 {vdd}
vss vss 0 0

* array, word lines held low
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vdd vss sram_array

* column circuits: an idle sense_amp and write_driver with d low load the
* bitline on the side of the open data device with 13.4 fF (ramp charge at tt),
* rounded up to 14 fF on every bitline
cbl0 bl0 vss 14f
cblb0 blb0 vss 14f
cbl1 bl1 vss 14f
cblb1 blb1 vss 14f
cbl2 bl2 vss 14f
cblb2 blb2 vss 14f
cbl3 bl3 vss 14f
cblb3 blb3 vss 14f
cbl4 bl4 vss 14f
cblb4 blb4 vss 14f
cbl5 bl5 vss 14f
cblb5 blb5 vss 14f
cbl6 bl6 vss 14f
cblb6 blb6 vss 14f
cbl7 bl7 vss 14f
cblb7 blb7 vss 14f
cbl8 bl8 vss 14f
cblb8 blb8 vss 14f
cbl9 bl9 vss 14f
cblb9 blb9 vss 14f
cbl10 bl10 vss 14f
cblb10 blb10 vss 14f
cbl11 bl11 vss 14f
cblb11 blb11 vss 14f
cbl12 bl12 vss 14f
cblb12 blb12 vss 14f
cbl13 bl13 vss 14f
cblb13 blb13 vss 14f
cbl14 bl14 vss 14f
cblb14 blb14 vss 14f
cbl15 bl15 vss 14f
cblb15 blb15 vss 14f

* pre_n from the timing block's and2_4, fed through 1 kohm with a 100 ps edge
vclock late 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rclock late late_in 1k
xprecharge late_in vdd vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4

* every bitline starts at ground, as after a write of both data values
.ic v(bl0)=0 v(blb0)=0 v(bl1)=0 v(blb1)=0 v(bl2)=0 v(blb2)=0 v(bl3)=0 v(blb3)=0 v(bl4)=0 v(blb4)=0 v(bl5)=0 v(blb5)=0 v(bl6)=0 v(blb6)=0 v(bl7)=0 v(blb7)=0 v(bl8)=0 v(blb8)=0 v(bl9)=0 v(blb9)=0 v(bl10)=0 v(blb10)=0 v(bl11)=0 v(blb11)=0 v(bl12)=0 v(blb12)=0 v(bl13)=0 v(blb13)=0 v(bl14)=0 v(blb14)=0 v(bl15)=0 v(blb15)=0

.tran 20p 12n 0 20p

* restore time to 10 mV below vdd, from pre_n at half supply, of the two outer columns
.meas tran t_pre when v(pre_n)='0.5*vdd' fall=1
.meas tran t_bl0 when v(bl0)='vdd-0.01' rise=1
.meas tran t_blb0 when v(blb0)='vdd-0.01' rise=1
.meas tran t_bl15 when v(bl15)='vdd-0.01' rise=1
.meas tran t_blb15 when v(blb15)='vdd-0.01' rise=1
.meas tran restore_ns param='(max(max(t_bl0, t_blb0), max(t_bl15, t_blb15)) - t_pre)*1e9'

.end
