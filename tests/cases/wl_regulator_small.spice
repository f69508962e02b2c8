** a cut-down wl_regulator: the two sensing devices and their neighbours
.subckt wl_regulator vwl vref en code0 code1 code2 code3 code4 vdd vss
XMSFB servo_mirror ref_top servo_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSIN servo_out vref servo_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMAFB amp_mirror vwl amp_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAIN pass_gate ladder_tap amp_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREF[1] ref[1] ref_top vss sky130_fd_pr__res_high_po W=0.69 L=13.485 mult=1 m=1
XRREF[2] vss ref[1] vss sky130_fd_pr__res_high_po W=0.69 L=13.485 mult=1 m=1
.ends
