* xschem's netlist of the write_driver schematic at commit 7829837, written by make netlist
.subckt write_driver bl blb d wen weak vdd vss
*.PININFO bl:B blb:B d:I wen:I weak:I vdd:B vss:B
XPINV_D dn d vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNINV_D dn d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPINV_WEAK weak_n weak vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XNINV_WEAK weak_n weak vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XPNAND_WEN test_n wen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPNAND_WEAK test_n weak vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XNNAND_WEN test_n wen nand vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XNNAND_WEAK nand weak vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XNDATA_BL bl gbl tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNDATA_BLB blb gblb tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNENABLE tail wen strong vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNSTRONG strong weak_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPLEVEL top test_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XRTOP tail top vss sky130_fd_pr__res_high_po W=0.35 L=43.08 mult=1 m=1
XRBOTTOM bottom tail vss sky130_fd_pr__res_high_po W=0.35 L=4.8 mult=1 m=1
XNWEAK_ENABLE bottom wen weak_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XNWEAK weak_tail weak vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPINV_WEN wen_n wen vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XNINV_WEN wen_n wen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPNOR_BL_D nor_bl d vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XPNOR_BL_WEN gbl wen_n nor_bl vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1 m=1
XNNOR_BL_D gbl d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XNNOR_BL_WEN gbl wen_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XPNOR_BLB_D nor_blb dn vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XPNOR_BLB_WEN gblb wen_n nor_blb vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0
+ nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XNNOR_BLB_D gblb dn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XNNOR_BLB_WEN gblb wen_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XPHOLD_BL hold_bl gbl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XPHOLD_BL_EN bl wen_n hold_bl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPHOLD_BLB hold_blb gblb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XPHOLD_BLB_EN blb wen_n hold_blb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
.ends
