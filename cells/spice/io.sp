.subckt io clk cen we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cen_q we_q a0_q a1_q a2_q a3_q d0_q d1_q d2_q d3_q d4_q d5_q d6_q d7_q d8_q d9_q d10_q d11_q d12_q d13_q d14_q d15_q vdd vss

* control and address
Xcen clk cen vss vss vdd vdd cen_q sky130_fd_sc_hd__dfxtp_1
Xwe clk we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
Xa0 clk a0 vss vss vdd vdd a0_q sky130_fd_sc_hd__dfxtp_1
Xa1 clk a1 vss vss vdd vdd a1_q sky130_fd_sc_hd__dfxtp_1
Xa2 clk a2 vss vss vdd vdd a2_q sky130_fd_sc_hd__dfxtp_1
Xa3 clk a3 vss vss vdd vdd a3_q sky130_fd_sc_hd__dfxtp_1

* write data
* the data register loads only when we is set, so din toggling in a read does
* not switch the write drivers; the drivers themselves hold their data devices
* off outside wen, which keeps the bitlines quiet
Xd0 clk d0 we vss vss vdd vdd d0_q sky130_fd_sc_hd__edfxtp_1
Xd1 clk d1 we vss vss vdd vdd d1_q sky130_fd_sc_hd__edfxtp_1
Xd2 clk d2 we vss vss vdd vdd d2_q sky130_fd_sc_hd__edfxtp_1
Xd3 clk d3 we vss vss vdd vdd d3_q sky130_fd_sc_hd__edfxtp_1
Xd4 clk d4 we vss vss vdd vdd d4_q sky130_fd_sc_hd__edfxtp_1
Xd5 clk d5 we vss vss vdd vdd d5_q sky130_fd_sc_hd__edfxtp_1
Xd6 clk d6 we vss vss vdd vdd d6_q sky130_fd_sc_hd__edfxtp_1
Xd7 clk d7 we vss vss vdd vdd d7_q sky130_fd_sc_hd__edfxtp_1
Xd8 clk d8 we vss vss vdd vdd d8_q sky130_fd_sc_hd__edfxtp_1
Xd9 clk d9 we vss vss vdd vdd d9_q sky130_fd_sc_hd__edfxtp_1
Xd10 clk d10 we vss vss vdd vdd d10_q sky130_fd_sc_hd__edfxtp_1
Xd11 clk d11 we vss vss vdd vdd d11_q sky130_fd_sc_hd__edfxtp_1
Xd12 clk d12 we vss vss vdd vdd d12_q sky130_fd_sc_hd__edfxtp_1
Xd13 clk d13 we vss vss vdd vdd d13_q sky130_fd_sc_hd__edfxtp_1
Xd14 clk d14 we vss vss vdd vdd d14_q sky130_fd_sc_hd__edfxtp_1
Xd15 clk d15 we vss vss vdd vdd d15_q sky130_fd_sc_hd__edfxtp_1
.ends io
