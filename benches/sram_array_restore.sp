* precharge restore of discharged bitline pairs on the extracted sram_array

vdd vdd 0 {vdd}
vss vss 0 0

* array, word lines held low
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vdd vss sram_array

* each column loaded by its sense amplifier and write driver, both idle
xsense0 bl0 blb0 vss dout0 vdd vss sense_amp
xsense1 bl1 blb1 vss dout1 vdd vss sense_amp
xsense2 bl2 blb2 vss dout2 vdd vss sense_amp
xsense3 bl3 blb3 vss dout3 vdd vss sense_amp
xsense4 bl4 blb4 vss dout4 vdd vss sense_amp
xsense5 bl5 blb5 vss dout5 vdd vss sense_amp
xsense6 bl6 blb6 vss dout6 vdd vss sense_amp
xsense7 bl7 blb7 vss dout7 vdd vss sense_amp
xsense8 bl8 blb8 vss dout8 vdd vss sense_amp
xsense9 bl9 blb9 vss dout9 vdd vss sense_amp
xsense10 bl10 blb10 vss dout10 vdd vss sense_amp
xsense11 bl11 blb11 vss dout11 vdd vss sense_amp
xsense12 bl12 blb12 vss dout12 vdd vss sense_amp
xsense13 bl13 blb13 vss dout13 vdd vss sense_amp
xsense14 bl14 blb14 vss dout14 vdd vss sense_amp
xsense15 bl15 blb15 vss dout15 vdd vss sense_amp
xwrite0 bl0 blb0 vss vss vss vdd vss write_driver
xwrite1 bl1 blb1 vss vss vss vdd vss write_driver
xwrite2 bl2 blb2 vss vss vss vdd vss write_driver
xwrite3 bl3 blb3 vss vss vss vdd vss write_driver
xwrite4 bl4 blb4 vss vss vss vdd vss write_driver
xwrite5 bl5 blb5 vss vss vss vdd vss write_driver
xwrite6 bl6 blb6 vss vss vss vdd vss write_driver
xwrite7 bl7 blb7 vss vss vss vdd vss write_driver
xwrite8 bl8 blb8 vss vss vss vdd vss write_driver
xwrite9 bl9 blb9 vss vss vss vdd vss write_driver
xwrite10 bl10 blb10 vss vss vss vdd vss write_driver
xwrite11 bl11 blb11 vss vss vss vdd vss write_driver
xwrite12 bl12 blb12 vss vss vss vdd vss write_driver
xwrite13 bl13 blb13 vss vss vss vdd vss write_driver
xwrite14 bl14 blb14 vss vss vss vdd vss write_driver
xwrite15 bl15 blb15 vss vss vss vdd vss write_driver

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
