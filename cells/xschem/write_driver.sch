v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 um three-high stack: 20 fF bitline low in well under 1 ns} 780 -160 0 0 0.3 0.3 {}
T {test-mode divider: selected bitline held near 0.25 V at 1.62 V, ratio set by res_high_po} 780 -130 0 0 0.3 0.3 {}
T {hvt data inverter: held off with d high in retention} -60 -100 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=d}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=wen}
C {devices/ipin.sym} -300 -180 0 0 {name=p5 lab=weak}
C {devices/iopin.sym} -300 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=PINV_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=dn}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=NINV_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=PINV_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=weak}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=weak_n}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=NINV_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=weak_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=weak}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=PNAND_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=wen}
C {devices/lab_pin.sym} 420 30 0 0 {name=l19 lab=test_n}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=PNAND_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=weak}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=test_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=NNAND_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=test_n}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=wen}
C {devices/lab_pin.sym} 420 230 0 0 {name=l27 lab=nand}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=NNAND_WEAK W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l29 lab=nand}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=weak}
C {devices/lab_pin.sym} 620 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=NDATA_BL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l33 lab=bl}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=gbl}
C {devices/lab_pin.sym} 820 230 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=NDATA_BLB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l37 lab=blb}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=gblb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=NENABLE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 780 400 0 0 {name=l42 lab=wen}
C {devices/lab_pin.sym} 820 430 0 0 {name=l43 lab=strong}
C {devices/lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=NSTRONG W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 lab=strong}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 lab=weak_n}
C {devices/lab_pin.sym} 820 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=PLEVEL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=test_n}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l51 lab=top}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=RTOP W=0.35 L=43.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l53 lab=top}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l54 lab=tail}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 400 0 0 {name=RBOTTOM W=0.35 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l56 lab=tail}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l57 lab=bottom}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=NWEAK_ENABLE W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l59 lab=bottom}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l60 lab=wen}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l61 lab=weak_tail}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=NWEAK W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l63 lab=weak_tail}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l64 lab=weak}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=PINV_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l502 lab=wen}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l503 lab=wen_n}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l504 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=NINV_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l505 lab=wen_n}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l506 lab=wen}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l507 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l508 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=PNOR_BL_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l509 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l510 lab=d}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l511 lab=nor_bl}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l512 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 150 0 0 {name=PNOR_BL_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l513 lab=nor_bl}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l514 lab=wen_n}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l515 lab=gbl}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l516 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=NNOR_BL_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l517 lab=gbl}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l518 lab=d}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l519 lab=vss}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l520 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 350 0 0 {name=NNOR_BL_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l521 lab=gbl}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l522 lab=wen_n}
C {devices/lab_pin.sym} 2020 380 0 0 {name=l523 lab=vss}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l524 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 0 0 0 {name=PNOR_BLB_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l525 lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l526 lab=dn}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l527 lab=nor_blb}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l528 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 150 0 0 {name=PNOR_BLB_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l529 lab=nor_blb}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l530 lab=wen_n}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l531 lab=gblb}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l532 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 350 0 0 {name=NNOR_BLB_D W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 320 0 0 {name=l533 lab=gblb}
C {devices/lab_pin.sym} 2180 350 0 0 {name=l534 lab=dn}
C {devices/lab_pin.sym} 2220 380 0 0 {name=l535 lab=vss}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l536 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=NNOR_BLB_WEN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l537 lab=gblb}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l538 lab=wen_n}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l539 lab=vss}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l540 lab=vss}
T {data gates low unless wen: in a read neither data device joins its bitline, so bl and blb carry the same load and din cannot kick them} 1600 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=PHOLD_BL W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l602 lab=gbl}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l603 lab=hold_bl}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l604 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 150 0 0 {name=PHOLD_BL_EN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 120 0 0 {name=l605 lab=hold_bl}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l606 lab=wen_n}
C {devices/lab_pin.sym} 2620 180 0 0 {name=l607 lab=bl}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l608 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=PHOLD_BLB W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l609 lab=vdd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l610 lab=gblb}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l611 lab=hold_blb}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l612 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 150 0 0 {name=PHOLD_BLB_EN W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 0 {name=l613 lab=hold_blb}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l614 lab=wen_n}
C {devices/lab_pin.sym} 2820 180 0 0 {name=l615 lab=blb}
C {devices/lab_pin.sym} 2820 150 0 0 {name=l616 lab=vdd}
T {idle-bitline hold: in a write the bitline that is not pulled low is held at vdd through two W 2 PMOS in series,} 2560 -190 0 0 0.3 0.3 {}
T {so the selected cell cannot discharge it and a weak write does not depend on its droop; W 1 left fs cells up to 5 codes late} 2560 -160 0 0 0.3 0.3 {}
T {the wen_n device sits at the bitline, so in a read only its drain loads the bitline} 2560 -130 0 0 0.3 0.3 {}
