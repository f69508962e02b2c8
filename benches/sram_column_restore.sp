* precharge restore of discharged bitline pairs on the extracted column block

vdd vdd 0 {vdd}
vss vss 0 0

* column block idle: word lines, sae, wen, weak and data low
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vss sram_column

* each output drives a buffer input and its wire (estimate)
cdout0 dout0 vss 5f
cdout1 dout1 vss 5f
cdout2 dout2 vss 5f
cdout3 dout3 vss 5f
cdout4 dout4 vss 5f
cdout5 dout5 vss 5f
cdout6 dout6 vss 5f
cdout7 dout7 vss 5f
cdout8 dout8 vss 5f
cdout9 dout9 vss 5f
cdout10 dout10 vss 5f
cdout11 dout11 vss 5f
cdout12 dout12 vss 5f
cdout13 dout13 vss 5f
cdout14 dout14 vss 5f
cdout15 dout15 vss 5f

* pre_n from the timing block's and2_4, fed through 1 kohm with a 100 ps edge
vclock late 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rclock late late_in 1k
xprecharge late_in vdd vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4

* every bitline starts at ground, as after a write of both data values
.ic v(xcolumn.bl0)=0 v(xcolumn.blb0)=0 v(xcolumn.bl1)=0 v(xcolumn.blb1)=0 v(xcolumn.bl2)=0 v(xcolumn.blb2)=0 v(xcolumn.bl3)=0 v(xcolumn.blb3)=0 v(xcolumn.bl4)=0 v(xcolumn.blb4)=0 v(xcolumn.bl5)=0 v(xcolumn.blb5)=0 v(xcolumn.bl6)=0 v(xcolumn.blb6)=0 v(xcolumn.bl7)=0 v(xcolumn.blb7)=0 v(xcolumn.bl8)=0 v(xcolumn.blb8)=0 v(xcolumn.bl9)=0 v(xcolumn.blb9)=0 v(xcolumn.bl10)=0 v(xcolumn.blb10)=0 v(xcolumn.bl11)=0 v(xcolumn.blb11)=0 v(xcolumn.bl12)=0 v(xcolumn.blb12)=0 v(xcolumn.bl13)=0 v(xcolumn.blb13)=0 v(xcolumn.bl14)=0 v(xcolumn.blb14)=0 v(xcolumn.bl15)=0 v(xcolumn.blb15)=0

.tran 20p 12n 0 20p

* restore time to 10 mV below vdd, from pre_n at half supply, of the two outer columns
.meas tran t_pre when v(pre_n)='0.5*vdd' fall=1
.meas tran t_bl0 when v(xcolumn.bl0)='vdd-0.01' rise=1
.meas tran t_blb0 when v(xcolumn.blb0)='vdd-0.01' rise=1
.meas tran t_bl15 when v(xcolumn.bl15)='vdd-0.01' rise=1
.meas tran t_blb15 when v(xcolumn.blb15)='vdd-0.01' rise=1
.meas tran restore_ns param='(max(max(t_bl0, t_blb0), max(t_bl15, t_blb15)) - t_pre)*1e9'

.end
