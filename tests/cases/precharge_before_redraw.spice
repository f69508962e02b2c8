* xschem's netlist of the precharge schematic at commit 7829837, written by make netlist
.subckt precharge bl blb pre_n vdd
*.PININFO bl:B blb:B pre_n:I vdd:B
XPPRE_BL bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPPRE_BLB blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPEQUALIZE blb pre_n bl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends
