.subckt passive_guard_core clk cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ret code0 code1 code2 code3 code4 test_weak vref vwl vdd vss

* input flops and control
xio clk cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cen_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd vss io
xtiming clk cen_q we_q ret pre_n wl_en sae wen vdd vss timing

* test_weak is flopped with the data that it goes with, so the last weak write
* of a row sequence still sees it
xweak clk test_weak vss vss vdd vdd weak_q sky130_fd_sc_hd__dfxtp_1

* word lines
xdecoder a0_q a1_q a2_q a3_q wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 vdd vss decoder
xdrivers row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd vss wl_drivers
xretinv ret vss vss vdd vdd enable sky130_fd_sc_hd__inv_1
xregulator vwl vref enable code0 code1 code2 code3 code4 vdd vss wl_regulator

* drawn array with its precharge, and the column circuits
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n vdd vss sram_array
xwrite0 bl0 blb0 d0_q wen weak_q vdd vss write_driver
xwrite1 bl1 blb1 d1_q wen weak_q vdd vss write_driver
xwrite2 bl2 blb2 d2_q wen weak_q vdd vss write_driver
xwrite3 bl3 blb3 d3_q wen weak_q vdd vss write_driver
xwrite4 bl4 blb4 d4_q wen weak_q vdd vss write_driver
xwrite5 bl5 blb5 d5_q wen weak_q vdd vss write_driver
xwrite6 bl6 blb6 d6_q wen weak_q vdd vss write_driver
xwrite7 bl7 blb7 d7_q wen weak_q vdd vss write_driver
xwrite8 bl8 blb8 d8_q wen weak_q vdd vss write_driver
xwrite9 bl9 blb9 d9_q wen weak_q vdd vss write_driver
xwrite10 bl10 blb10 d10_q wen weak_q vdd vss write_driver
xwrite11 bl11 blb11 d11_q wen weak_q vdd vss write_driver
xwrite12 bl12 blb12 d12_q wen weak_q vdd vss write_driver
xwrite13 bl13 blb13 d13_q wen weak_q vdd vss write_driver
xwrite14 bl14 blb14 d14_q wen weak_q vdd vss write_driver
xwrite15 bl15 blb15 d15_q wen weak_q vdd vss write_driver
xsense0 bl0 blb0 sae q0 vdd vss sense_amp
xsense1 bl1 blb1 sae q1 vdd vss sense_amp
xsense2 bl2 blb2 sae q2 vdd vss sense_amp
xsense3 bl3 blb3 sae q3 vdd vss sense_amp
xsense4 bl4 blb4 sae q4 vdd vss sense_amp
xsense5 bl5 blb5 sae q5 vdd vss sense_amp
xsense6 bl6 blb6 sae q6 vdd vss sense_amp
xsense7 bl7 blb7 sae q7 vdd vss sense_amp
xsense8 bl8 blb8 sae q8 vdd vss sense_amp
xsense9 bl9 blb9 sae q9 vdd vss sense_amp
xsense10 bl10 blb10 sae q10 vdd vss sense_amp
xsense11 bl11 blb11 sae q11 vdd vss sense_amp
xsense12 bl12 blb12 sae q12 vdd vss sense_amp
xsense13 bl13 blb13 sae q13 vdd vss sense_amp
xsense14 bl14 blb14 sae q14 vdd vss sense_amp
xsense15 bl15 blb15 sae q15 vdd vss sense_amp

* dout wire: the track down through the drawn write driver, 11.2 fF in the
* extracted column block, and on to the macro edge, 5 fF (estimate)
cdout0 q0 vss 16f
cdout1 q1 vss 16f
cdout2 q2 vss 16f
cdout3 q3 vss 16f
cdout4 q4 vss 16f
cdout5 q5 vss 16f
cdout6 q6 vss 16f
cdout7 q7 vss 16f
cdout8 q8 vss 16f
cdout9 q9 vss 16f
cdout10 q10 vss 16f
cdout11 q11 vss 16f
cdout12 q12 vss 16f
cdout13 q13 vss 16f
cdout14 q14 vss 16f
cdout15 q15 vss 16f
.ends passive_guard_core
