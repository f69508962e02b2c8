.subckt wl_drivers row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vwl vdd vss

* drivers on the regulated supply; the body of the pull-ups stays at vdd
* buf_8, because on vwl at ss and 0 C a buf_2 takes 2.0 ns to raise the
* extracted word line (about 40 fF) to half vwl, and a buf_8 0.65 ns
Xdriver0 row0 vss vss vdd vwl wl0 sky130_fd_sc_hd__buf_8
Xdriver1 row1 vss vss vdd vwl wl1 sky130_fd_sc_hd__buf_8
Xdriver2 row2 vss vss vdd vwl wl2 sky130_fd_sc_hd__buf_8
Xdriver3 row3 vss vss vdd vwl wl3 sky130_fd_sc_hd__buf_8
Xdriver4 row4 vss vss vdd vwl wl4 sky130_fd_sc_hd__buf_8
Xdriver5 row5 vss vss vdd vwl wl5 sky130_fd_sc_hd__buf_8
Xdriver6 row6 vss vss vdd vwl wl6 sky130_fd_sc_hd__buf_8
Xdriver7 row7 vss vss vdd vwl wl7 sky130_fd_sc_hd__buf_8
Xdriver8 row8 vss vss vdd vwl wl8 sky130_fd_sc_hd__buf_8
Xdriver9 row9 vss vss vdd vwl wl9 sky130_fd_sc_hd__buf_8
Xdriver10 row10 vss vss vdd vwl wl10 sky130_fd_sc_hd__buf_8
Xdriver11 row11 vss vss vdd vwl wl11 sky130_fd_sc_hd__buf_8
Xdriver12 row12 vss vss vdd vwl wl12 sky130_fd_sc_hd__buf_8
Xdriver13 row13 vss vss vdd vwl wl13 sky130_fd_sc_hd__buf_8
Xdriver14 row14 vss vss vdd vwl wl14 sky130_fd_sc_hd__buf_8
Xdriver15 row15 vss vss vdd vwl wl15 sky130_fd_sc_hd__buf_8

.ends wl_drivers
