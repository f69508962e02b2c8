v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PINV_D hvt: held off with d high in retention} 740 -490 0 0 0.2 0.2 {}
T {data gates low unless wen: in a read neither data device joins its bitline,
so bl and blb carry the same load and din cannot kick them} 1000 -520 0 0 0.2 0.2 {}
T {idle-bitline hold: in a write the bitline that is not pulled low is held at vdd through two W 2 PMOS in series,
so the selected cell cannot discharge it and a weak write does not depend on its droop; W 1 left fs cells up to 5 codes late;
the wen_n device sits at the bitline, so in a read only its drain loads the bitline} 1700 -550 0 0 0.2 0.2 {}
T {NDATA, NENABLE, NSTRONG W 1: a three-high stack takes a 20 fF bitline low in well under 1 ns} 1700 350 0 0 0.2 0.2 {}
T {PLEVEL, RTOP, RBOTTOM: test-mode divider, the selected bitline held near 0.25 V at 1.62 V, ratio set by res_high_po} 1700 380 0 0 0.2 0.2 {}
T {RTOP and RBOTTOM: 38 and 5 equal units, so the ratio holds heads and all;
7.60 against 7.62 for the single resistors of L 43.08 and L 4.8 that they replace,
whose heads were not in proportion; L 0.51 is the shortest unit that DRC passes} 2440 -240 0 0 0.2 0.2 {}
T {nrd, nrs 0.14/W on every MOSFET: the model's default, which an extracted device gets} -200 350 0 0 0.2 0.2 {}
N -200 -440 2240 -440 {lab=vdd}
N -200 320 2140 320 {lab=vss}
N -120 -60 -20 -60 {lab=wen}
N -200 20 -140 20 {lab=weak}
N -200 60 -140 60 {lab=d}
N -20 -360 -20 240 {lab=wen}
N 20 -330 20 210 {lab=wen_n}
N 20 -60 80 -60 {lab=wen_n}
N 20 -390 20 -440 {lab=vdd}
N 20 -360 40 -360 {lab=vdd}
N 40 -360 40 -440 {lab=vdd}
N 20 270 20 320 {lab=vss}
N 20 240 40 240 {lab=vss}
N 40 240 40 320 {lab=vss}
N 260 -390 260 -440 {lab=vdd}
N 260 -360 280 -360 {lab=vdd}
N 280 -360 280 -440 {lab=vdd}
N 420 -390 420 -440 {lab=vdd}
N 420 -360 440 -360 {lab=vdd}
N 440 -360 440 -440 {lab=vdd}
N 260 -330 260 70 {lab=test_n}
N 420 -330 420 -300 {lab=test_n}
N 420 -300 260 -300 {lab=test_n}
N 260 -60 320 -60 {lab=test_n}
N 220 -360 220 100 {lab=wen}
N 180 -100 220 -100 {lab=wen}
N 260 130 260 210 {lab=nand}
N 260 100 280 100 {lab=vss}
N 280 100 280 320 {lab=vss}
N 260 240 280 240 {lab=vss}
N 260 270 260 320 {lab=vss}
N 200 240 220 240 {lab=weak}
N 540 -360 540 240 {lab=weak}
N 500 -60 540 -60 {lab=weak}
N 580 -330 580 210 {lab=weak_n}
N 580 -60 640 -60 {lab=weak_n}
N 580 -390 580 -440 {lab=vdd}
N 580 -360 600 -360 {lab=vdd}
N 600 -360 600 -440 {lab=vdd}
N 580 270 580 320 {lab=vss}
N 580 240 600 240 {lab=vss}
N 600 240 600 320 {lab=vss}
N 780 -360 780 240 {lab=d}
N 740 -100 780 -100 {lab=d}
N 820 -330 820 210 {lab=dn}
N 820 -60 880 -60 {lab=dn}
N 820 -390 820 -440 {lab=vdd}
N 820 -360 840 -360 {lab=vdd}
N 840 -360 840 -440 {lab=vdd}
N 820 270 820 320 {lab=vss}
N 820 240 840 240 {lab=vss}
N 840 240 840 320 {lab=vss}
N 1060 -390 1060 -440 {lab=vdd}
N 1060 -360 1080 -360 {lab=vdd}
N 1060 -220 1080 -220 {lab=vdd}
N 1080 -220 1080 -440 {lab=vdd}
N 1060 -330 1060 -250 {lab=nor_bl}
N 1060 -190 1060 210 {lab=gbl}
N 1060 180 1220 180 {lab=gbl}
N 1220 180 1220 210 {lab=gbl}
N 1060 -60 1120 -60 {lab=gbl}
N 1060 270 1060 320 {lab=vss}
N 1060 240 1080 240 {lab=vss}
N 1080 240 1080 320 {lab=vss}
N 1220 270 1220 320 {lab=vss}
N 1220 240 1240 240 {lab=vss}
N 1240 240 1240 320 {lab=vss}
N 1380 -390 1380 -440 {lab=vdd}
N 1380 -360 1400 -360 {lab=vdd}
N 1380 -220 1400 -220 {lab=vdd}
N 1400 -220 1400 -440 {lab=vdd}
N 1380 -330 1380 -250 {lab=nor_blb}
N 1380 -190 1380 210 {lab=gblb}
N 1380 180 1540 180 {lab=gblb}
N 1540 180 1540 210 {lab=gblb}
N 1380 -60 1440 -60 {lab=gblb}
N 1380 270 1380 320 {lab=vss}
N 1380 240 1400 240 {lab=vss}
N 1400 240 1400 320 {lab=vss}
N 1540 270 1540 320 {lab=vss}
N 1540 240 1560 240 {lab=vss}
N 1560 240 1560 320 {lab=vss}
N 1800 -390 1800 -440 {lab=vdd}
N 1800 -360 1820 -360 {lab=vdd}
N 1800 -220 1820 -220 {lab=vdd}
N 1820 -220 1820 -440 {lab=vdd}
N 1800 -330 1800 -250 {lab=hold_bl}
N 1800 -190 1800 -90 {lab=bl}
N 1700 -140 1800 -140 {lab=bl}
N 1800 -60 1820 -60 {lab=vss}
N 1820 -60 1820 -20 {lab=vss}
N 1800 -30 1800 0 {lab=tail}
N 1800 0 2240 0 {lab=tail}
N 2240 0 2240 -30 {lab=tail}
N 2020 -390 2020 -440 {lab=vdd}
N 2020 -360 2040 -360 {lab=vdd}
N 2040 -360 2040 -440 {lab=vdd}
N 2020 -330 2020 -130 {lab=top}
N 1960 0 1960 70 {lab=tail}
N 1960 130 1960 210 {lab=strong}
N 1960 100 1980 100 {lab=vss}
N 1980 100 1980 320 {lab=vss}
N 1960 240 1980 240 {lab=vss}
N 1960 270 1960 320 {lab=vss}
N 2120 100 2120 130 {lab=bottom}
N 2120 190 2120 230 {lab=weak_tail}
N 2120 160 2140 160 {lab=vss}
N 2140 160 2140 320 {lab=vss}
N 2120 260 2140 260 {lab=vss}
N 2120 290 2120 320 {lab=vss}
N 2240 -390 2240 -440 {lab=vdd}
N 2240 -360 2220 -360 {lab=vdd}
N 2240 -220 2220 -220 {lab=vdd}
N 2220 -220 2220 -440 {lab=vdd}
N 2240 -330 2240 -250 {lab=hold_blb}
N 2240 -190 2240 -90 {lab=blb}
N 2240 -140 2340 -140 {lab=blb}
N 2240 -60 2220 -60 {lab=vss}
N 2220 -60 2220 -20 {lab=vss}
C {devices/iopin.sym} 1700 -140 0 1 {name=p1 lab=bl}
C {devices/iopin.sym} 2340 -140 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 60 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -120 -60 0 0 {name=p4 lab=wen}
C {devices/ipin.sym} -200 20 0 0 {name=p5 lab=weak}
C {devices/iopin.sym} -200 -440 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 320 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 -360 0 0 {name=PINV_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 240 0 0 {name=NINV_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -360 0 0 {name=PINV_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 240 0 0 {name=NINV_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -360 0 0 {name=PNAND_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=PNAND_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=NNAND_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 240 0 0 {name=NNAND_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -60 0 0 {name=NDATA_BL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -60 0 1 {name=NDATA_BLB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 100 0 0 {name=NENABLE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 240 0 0 {name=NSTRONG W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -360 0 0 {name=PLEVEL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l47 lab=top}
C {sky130_fd_pr/res_high_po.sym} 2520 -100 0 0 {name=RTOP[1:38] W=0.35 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -130 0 0 {name=l48 lab=top,rtop[1:37]}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=l49 lab=rtop[1:37],tail}
C {devices/lab_pin.sym} 2500 -100 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 2120 100 0 0 {name=l51 lab=bottom}
C {sky130_fd_pr/res_high_po.sym} 2520 70 0 0 {name=RBOTTOM[1:5] W=0.35 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l52 lab=tail,rbottom[1:4]}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l53 lab=rbottom[1:4],bottom}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=NWEAK_ENABLE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=NWEAK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -360 0 0 {name=PINV_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=NINV_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -360 0 0 {name=PNOR_BL_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1040 -220 0 0 {name=PNOR_BL_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 240 0 0 {name=NNOR_BL_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 240 0 0 {name=NNOR_BL_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -360 0 0 {name=PNOR_BLB_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 -220 0 0 {name=PNOR_BLB_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=NNOR_BLB_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 240 0 0 {name=NNOR_BLB_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -360 0 0 {name=PHOLD_BL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -220 0 0 {name=PHOLD_BL_EN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -360 0 1 {name=PHOLD_BLB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -220 0 1 {name=PHOLD_BLB_EN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 20 0 1 {name=l1 lab=weak}
C {devices/lab_pin.sym} -140 60 0 1 {name=l2 lab=d}
C {devices/lab_pin.sym} 80 -60 0 1 {name=l3 lab=wen_n}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l4 lab=wen}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l5 lab=weak}
C {devices/lab_pin.sym} 200 240 0 0 {name=l6 lab=weak}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l7 lab=test_n}
C {devices/lab_wire.sym} 260 170 0 0 {name=l8 lab=nand}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l9 lab=weak}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l10 lab=weak_n}
C {devices/lab_pin.sym} 740 -100 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 880 -60 0 1 {name=l12 lab=dn}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l14 lab=wen_n}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 1180 240 0 0 {name=l16 lab=wen_n}
C {devices/lab_wire.sym} 1060 -290 0 0 {name=l17 lab=nor_bl}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l18 lab=gbl}
C {devices/lab_pin.sym} 1340 -360 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 1340 -220 0 0 {name=l20 lab=wen_n}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l21 lab=dn}
C {devices/lab_pin.sym} 1500 240 0 0 {name=l22 lab=wen_n}
C {devices/lab_wire.sym} 1380 -290 0 0 {name=l23 lab=nor_blb}
C {devices/lab_pin.sym} 1440 -60 0 1 {name=l24 lab=gblb}
C {devices/lab_pin.sym} 1760 -360 0 0 {name=l25 lab=gbl}
C {devices/lab_pin.sym} 1760 -220 0 0 {name=l26 lab=wen_n}
C {devices/lab_pin.sym} 1760 -60 0 0 {name=l27 lab=gbl}
C {devices/lab_wire.sym} 1800 -290 0 0 {name=l28 lab=hold_bl}
C {devices/lab_pin.sym} 1820 -20 0 1 {name=l29 lab=vss}
C {devices/lab_wire.sym} 1880 0 0 0 {name=l30 lab=tail}
C {devices/lab_pin.sym} 1980 -360 0 0 {name=l31 lab=test_n}
C {devices/lab_wire.sym} 2020 -230 0 0 {name=l32 lab=top}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l34 lab=wen}
C {devices/lab_wire.sym} 1960 170 0 0 {name=l35 lab=strong}
C {devices/lab_pin.sym} 1920 240 0 0 {name=l36 lab=weak_n}
C {devices/lab_wire.sym} 2120 120 0 0 {name=l38 lab=bottom}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l39 lab=wen}
C {devices/lab_wire.sym} 2120 210 0 0 {name=l40 lab=weak_tail}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l41 lab=weak}
C {devices/lab_pin.sym} 2280 -360 0 1 {name=l42 lab=gblb}
C {devices/lab_pin.sym} 2280 -220 0 1 {name=l43 lab=wen_n}
C {devices/lab_pin.sym} 2280 -60 0 1 {name=l44 lab=gblb}
C {devices/lab_wire.sym} 2240 -290 0 0 {name=l45 lab=hold_blb}
C {devices/lab_pin.sym} 2220 -20 0 0 {name=l46 lab=vss}
