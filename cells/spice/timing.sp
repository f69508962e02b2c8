.subckt timing clk cen_q we_q ret pre_n wl_en sae wen vdd vss

* access enable
Xretinv ret vss vss vdd vdd ret_n sky130_fd_sc_hd__inv_1
Xenable cen_q ret_n vss vss vdd vdd enable sky130_fd_sc_hd__and2_1
Xreadinv we_q vss vss vdd vdd read sky130_fd_sc_hd__inv_1

* address settle delay
* the word line waits for this copy of the clock, so the row gates see settled
* predecode outputs and no other row glitches while the flops switch
Xsettle1 clk vss vss vdd vdd settle1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsettle2 settle1 vss vss vdd vdd clk_late sky130_fd_sc_hd__clkdlybuf4s50_1

* access window
* precharge and the write drivers are held until the late clock falls, so the
* word line is already low when the bitlines are restored
Xwindow clk clk_late vss vss vdd vdd window sky130_fd_sc_hd__or2_1
Xprecharge window enable vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4
Xwrite window enable we_q vss vss vdd vdd wen sky130_fd_sc_hd__and3_4
Xwordline clk clk_late enable vss vss vdd vdd wl_en sky130_fd_sc_hd__and3_4

* sense-enable delay
Xsense1 wl_en vss vss vdd vdd sense1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsense2 sense1 vss vss vdd vdd sense2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsense3 sense2 vss vss vdd vdd sense3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsense4 sense3 vss vss vdd vdd sense_late sky130_fd_sc_hd__clkdlybuf4s50_1
Xsae wl_en sense_late read vss vss vdd vdd sae sky130_fd_sc_hd__and3_4
.ends timing
