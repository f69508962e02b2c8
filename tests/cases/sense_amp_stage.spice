* the sense amplifier's first stage and latch in schematic form, devices by name
.subckt sense_amp bl blb sae dout vdd vss
XTAIL tail sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XINL dl bl tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XINR dr blb tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XNXL xl xr dl vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XNXR xr xl dr vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPXL xl xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPXR xr xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XRXL xl sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRXR xr sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRDL dl sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XRDR dr sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.ends
