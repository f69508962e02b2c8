* the same stage in the form that signoff extract writes: the input pair drawn
* as two fingers each between dummies, XPXL as two fingers, drain and source
* in either order
.subckt sense_amp bl blb sae dout vdd vss
X0 dl vss dl vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.5
X1 dl bl tail vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X2 tail bl dl vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78
+ w=0.5 l=0.5
X3 tail vss dl vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X4 tail blb dr vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X5 dr blb tail vss sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.5
X6 dr vss dr vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.5
X7 vss sae tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 dl xr xl vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X9 xr xl dr vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X10 xl xr vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.15 ps=1.3 w=1 l=0.5
X11 vdd xr xl vdd sky130_fd_pr__pfet_01v8 ad=0.15 pd=1.3 as=0.29 ps=2.58 w=1 l=0.5
X12 xr xl vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X13 vdd sae xl vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X14 xr sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X15 dl sae vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 vdd sae dr vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
C0 bl vss 0.41f
C1 dl xl 0.22f
.ends sense_amp
