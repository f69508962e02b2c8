* xschem's netlist of the bitcell schematic at commit 7829837, written by make netlist
.subckt bitcell bl blb wl vdd vss
*.PININFO bl:B blb:B wl:I vdd:B vss:B
XPUL q qb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPDL q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XPGL bl wl q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XPUR qb q vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPDR qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
+ m=1
XPGR blb wl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
.ends
