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
* precharge is held off until both clocks and sae are low, so the bitlines are
* restored only after the word line has closed and the sense amplifier has let
* go of them
Xwindow clk clk_late sae vss vss vdd vdd window sky130_fd_sc_hd__or3_1
Xprecharge window enable vss vss vdd vdd pre_n sky130_fd_sc_hd__and2_4

* write enable
* wen waits for the late clock: from the clock edge, we_q of a write still
* stands for a clock-to-q after a read's precharge has let go, and would pull
* a bitline of the read down
Xwrite clk_late enable we_q vss vss vdd vdd wen sky130_fd_sc_hd__and3_4

* word line
* the sense chain starts from wl_open, ahead of the close gate, so closing the
* word line cannot restart it. sae rises only on a read, so a write keeps the
* word line for the whole high phase
Xopen clk clk_late enable vss vss vdd vdd wl_open sky130_fd_sc_hd__and3_1
Xwordline sae clk clk_late enable vss vss vdd vdd wl_en sky130_fd_sc_hd__and4b_4

* sense-enable delay, sized from the offset and the cell's read current at ss
Xsense1 wl_open vss vss vdd vdd sense1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xsense2 sense1 vss vss vdd vdd sense2 sky130_fd_sc_hd__clkdlybuf4s25_1
Xsense3 sense2 vss vss vdd vdd sense3 sky130_fd_sc_hd__clkdlybuf4s25_1
Xsense4 sense3 vss vss vdd vdd sense_tap sky130_fd_sc_hd__clkdlybuf4s50_1

* sae holds itself once set, until the late clock falls or the access ends
Xarm clk_late read enable vss vss vdd vdd armed sky130_fd_sc_hd__and3_1
Xsae sense_tap sae armed vss vss vdd vdd sae sky130_fd_sc_hd__o21a_4
.ends timing
