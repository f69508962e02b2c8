* xschem's netlist of the sense_amp schematic at commit 7829837, written by make netlist
.subckt sense_amp bl blb sae dout vdd vss
*.PININFO bl:I blb:I sae:I dout:O vdd:B vss:B
XTAIL tail sae vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XINL dl bl tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XINR dr blb tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XNXL xl xr dl vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XNXR xr xl dr vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPXL xl xr vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPXR xr xl vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRXL xl sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRXR xr sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRDL dl sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XRDR dr sae vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XPSL sl xl vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNSL sl xl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPSR sr xr vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNSR sr xr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPQA pq sr vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPQB q qb pq vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNQA q sr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XNQB q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XPBA pqb sl vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPBB qb q pqb vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNBA qb sl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNBB qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XPOUT dout qb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNOUT dout qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
.ends
