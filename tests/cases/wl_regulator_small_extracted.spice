* the cut-down wl_regulator in the form that signoff extract writes: the main
* amplifier's pair drawn as two fingers each between dummies, drain and source
* in either order
.subckt wl_regulator vwl vref en code0 code1 code2 code3 code4 vdd vss
X0 servo_tail ref_top servo_mirror vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 servo_out vref servo_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 amp_tail vss amp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 amp_mirror vwl amp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X4 amp_tail ladder_tap pass_gate vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X5 pass_gate ladder_tap amp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X6 amp_tail vwl amp_mirror vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X7 amp_tail vss amp_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
C0 vwl vss 1.3f
C1 ref_top vss 0.8f
.ends wl_regulator
