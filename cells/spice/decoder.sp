.subckt decoder a0_q a1_q a2_q a3_q wl_en row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 vdd vss

* address complements
Xinv0 a0_q vss vss vdd vdd a0_n sky130_fd_sc_hd__inv_1
Xinv1 a1_q vss vss vdd vdd a1_n sky130_fd_sc_hd__inv_1
Xinv2 a2_q vss vss vdd vdd a2_n sky130_fd_sc_hd__inv_1
Xinv3 a3_q vss vss vdd vdd a3_n sky130_fd_sc_hd__inv_1

* predecode, low pair and high pair
Xlow0 a0_n a1_n vss vss vdd vdd low0 sky130_fd_sc_hd__and2_1
Xlow1 a0_q a1_n vss vss vdd vdd low1 sky130_fd_sc_hd__and2_1
Xlow2 a0_n a1_q vss vss vdd vdd low2 sky130_fd_sc_hd__and2_1
Xlow3 a0_q a1_q vss vss vdd vdd low3 sky130_fd_sc_hd__and2_1
Xhigh0 a2_n a3_n vss vss vdd vdd high0 sky130_fd_sc_hd__and2_1
Xhigh1 a2_q a3_n vss vss vdd vdd high1 sky130_fd_sc_hd__and2_1
Xhigh2 a2_n a3_q vss vss vdd vdd high2 sky130_fd_sc_hd__and2_1
Xhigh3 a2_q a3_q vss vss vdd vdd high3 sky130_fd_sc_hd__and2_1

* row gates
Xrow0 low0 high0 wl_en vss vss vdd vdd row0 sky130_fd_sc_hd__and3_1
Xrow1 low1 high0 wl_en vss vss vdd vdd row1 sky130_fd_sc_hd__and3_1
Xrow2 low2 high0 wl_en vss vss vdd vdd row2 sky130_fd_sc_hd__and3_1
Xrow3 low3 high0 wl_en vss vss vdd vdd row3 sky130_fd_sc_hd__and3_1
Xrow4 low0 high1 wl_en vss vss vdd vdd row4 sky130_fd_sc_hd__and3_1
Xrow5 low1 high1 wl_en vss vss vdd vdd row5 sky130_fd_sc_hd__and3_1
Xrow6 low2 high1 wl_en vss vss vdd vdd row6 sky130_fd_sc_hd__and3_1
Xrow7 low3 high1 wl_en vss vss vdd vdd row7 sky130_fd_sc_hd__and3_1
Xrow8 low0 high2 wl_en vss vss vdd vdd row8 sky130_fd_sc_hd__and3_1
Xrow9 low1 high2 wl_en vss vss vdd vdd row9 sky130_fd_sc_hd__and3_1
Xrow10 low2 high2 wl_en vss vss vdd vdd row10 sky130_fd_sc_hd__and3_1
Xrow11 low3 high2 wl_en vss vss vdd vdd row11 sky130_fd_sc_hd__and3_1
Xrow12 low0 high3 wl_en vss vss vdd vdd row12 sky130_fd_sc_hd__and3_1
Xrow13 low1 high3 wl_en vss vss vdd vdd row13 sky130_fd_sc_hd__and3_1
Xrow14 low2 high3 wl_en vss vss vdd vdd row14 sky130_fd_sc_hd__and3_1
Xrow15 low3 high3 wl_en vss vss vdd vdd row15 sky130_fd_sc_hd__and3_1
.ends decoder
