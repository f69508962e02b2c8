* two cells of a flat array in the form that signoff extract writes, drain and
* source in either order
.subckt flat bl0 blb0 wl14 wl15 vdd vss
X1 xcell_r15_c0_qb xcell_r15_c0_q vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.06 ps=0.72 w=0.42 l=0.15
X2 vss xcell_r14_c0_q xcell_r14_c0_qb vss sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.72 as=0.1 ps=0.9 w=0.42 l=0.15
X3 xcell_r15_c0_q wl15 bl0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.33 ps=1.97 w=0.42 l=0.15
X4 vss xcell_r15_c0_qb xcell_r15_c0_q vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.43 as=0.1 ps=0.9
+ w=0.42 l=0.15
X5 bl0 wl14 xcell_r14_c0_q vss sky130_fd_pr__nfet_01v8 ad=0.33 pd=1.97 as=0.1 ps=0.9 w=0.42 l=0.15
X6 vdd xcell_r15_c0_qb xcell_r15_c0_q vdd sky130_fd_pr__pfet_01v8_hvt ad=0.12 pd=1.43 as=0.11 ps=1.38 w=0.42 l=0.8
X7 xcell_r15_c0_qb xcell_r15_c0_q vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.11 pd=1.38 as=0.06 ps=0.72 w=0.42 l=0.8
X8 xcell_r14_c0_q xcell_r14_c0_qb vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.11 pd=1.38 as=0.06 ps=0.72 w=0.42 l=0.8
X9 xcell_r14_c0_q xcell_r14_c0_qb vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.06 ps=0.72 w=0.42 l=0.15
X10 vdd xcell_r14_c0_q xcell_r14_c0_qb vdd sky130_fd_pr__pfet_01v8_hvt ad=0.06 pd=0.72 as=0.11 ps=1.38 w=0.42 l=0.8
X11 blb0 wl15 xcell_r15_c0_qb vss sky130_fd_pr__nfet_01v8 ad=0.39 pd=2.68 as=0.1 ps=0.9 w=0.42 l=0.15
X12 xcell_r14_c0_qb wl14 blb0 vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.9 as=0.33 ps=1.97 w=0.42 l=0.15
C1 bl0 vss 1.2e-15
.ends flat
