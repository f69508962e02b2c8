v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 4240 600 0 0 {name=p1 lab=vwl}
C {devices/ipin.sym} 600 900 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} 60 1650 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 480 1650 0 0 {name=p4 lab=code0}
C {devices/ipin.sym} 900 1650 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} 1320 1650 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} 1740 1650 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} 2160 1650 0 0 {name=p8 lab=code4}
C {devices/iopin.sym} -40 0 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -40 1300 0 1 {name=p10 lab=vss}
N -40 0 3060 0 {lab=vdd}
N -40 1300 4120 1300 {lab=vss}
T {vdd - vwl = vref R(code) / Rref, with R(code) = 6 fixed units plus the segments left in by the code} -40 -120 0 0 0.3 0.3 {}
T {every res_high_po unit is W 0.69, the kit's 0.69 um width, at L 13.485 for 6.88 kohm at tt, 27 C, so ladder and Rref match unit for unit} -40 -80 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MBIAS W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 120 0 120 170 {lab=vdd}
N 120 200 120 170 {lab=vdd}
C {devices/lab_pin.sym} 80 200 0 0 {name=l1 lab=en_b}
T {servo tail bias, on with en:
0.42/8 long channel, about 1.4 uA} 140 250 0 0 0.2 0.2 {}
N 120 230 120 1120 {lab=bias_gate}
C {sky130_fd_pr/nfet_01v8.sym} 100 1180 0 0 {name=MBIASD W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 1120 120 1150 {lab=bias_gate}
N 80 1180 60 1180 {lab=bias_gate}
N 60 1180 60 1120 {lab=bias_gate}
N 60 1120 120 1120 {lab=bias_gate}
N 120 1210 120 1300 {lab=vss}
N 120 1180 120 1210 {lab=vss}
T {1/2 diode, as MSTAIL} 140 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1180 0 0 {name=MPDBIAS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 1120 340 1120 {lab=bias_gate}
N 340 1120 340 1150 {lab=bias_gate}
N 340 1210 340 1300 {lab=vss}
N 340 1180 340 1210 {lab=vss}
C {devices/lab_pin.sym} 300 1180 0 0 {name=l2 lab=en_b}
T {pull-downs and pull-ups 0.42/0.5:
hold the bias off while en is low} 360 1220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 440 200 0 0 {name=MPUSERVO W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 460 0 460 170 {lab=vdd}
N 460 200 460 170 {lab=vdd}
C {devices/lab_pin.sym} 420 200 0 0 {name=l3 lab=en}
N 460 230 460 420 {lab=servo_out}
N 460 420 720 420 {lab=servo_out}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 740 200 0 1 {name=MSLO W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 200 0 0 {name=MSLD W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 0 720 170 {lab=vdd}
N 720 200 720 170 {lab=vdd}
N 880 0 880 170 {lab=vdd}
N 880 200 880 170 {lab=vdd}
N 760 200 800 200 {lab=servo_mirror}
N 800 200 840 200 {lab=servo_mirror}
N 800 200 800 260 {lab=servo_mirror}
N 800 260 880 260 {lab=servo_mirror}
C {devices/lab_wire.sym} 870 260 0 0 {name=l4 lab=servo_mirror}
N 880 230 880 260 {lab=servo_mirror}
N 880 260 880 870 {lab=servo_mirror}
N 720 230 720 420 {lab=servo_out}
N 720 420 720 870 {lab=servo_out}
T {lvt 1/2 loads keep the pair
in saturation at 1.62 V} 740 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MSIN W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 1 {name=MSFB W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 900 680 900 {lab=vref}
C {devices/lab_pin.sym} 720 900 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 880 900 0 0 {name=l6 lab=vss}
N 720 930 720 960 {lab=servo_tail}
N 880 930 880 960 {lab=servo_tail}
N 720 960 800 960 {lab=servo_tail}
C {devices/lab_wire.sym} 790 960 0 0 {name=l7 lab=servo_tail}
N 800 960 880 960 {lab=servo_tail}
N 800 960 800 1150 {lab=servo_tail}
T {servo pair 2/1, matched} 740 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1180 0 0 {name=MSTAIL W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 340 1120 740 1120 {lab=bias_gate}
C {devices/lab_wire.sym} 540 1120 0 0 {name=l8 lab=bias_gate}
N 740 1120 740 1180 {lab=bias_gate}
N 740 1180 760 1180 {lab=bias_gate}
N 800 1210 800 1300 {lab=vss}
N 800 1180 800 1210 {lab=vss}
T {1/2 servo tail} 820 1220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 200 0 0 {name=MREF W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1100 0 1100 170 {lab=vdd}
N 1100 200 1100 170 {lab=vdd}
N 720 420 1000 420 {lab=servo_out}
C {devices/lab_wire.sym} 960 420 0 0 {name=l9 lab=servo_out}
N 1000 420 1040 420 {lab=servo_out}
N 1040 420 1040 200 {lab=servo_out}
N 1040 200 1060 200 {lab=servo_out}
T {lvt 2/2, 0.42 V across it
at 1.62 V; MMIR matches it} 1120 250 0 0 0.2 0.2 {}
N 1100 230 1100 640 {lab=ref_top}
N 980 640 1100 640 {lab=ref_top}
C {devices/lab_wire.sym} 1090 640 0 0 {name=l10 lab=ref_top}
N 980 640 980 900 {lab=ref_top}
N 920 900 980 900 {lab=ref_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 520 2 0 {name=CCS1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1000 420 1000 490 {lab=servo_out}
N 1000 550 1000 600 {lab=ref_comp}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l11 lab=ref_comp}
T {servo Miller cap, 1 pF} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 520 0 0 {name=RZS[1:10] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 490 0 0 {name=l12 lab=ref_top,ref_zero[1:9]}
C {devices/lab_pin.sym} 1280 550 0 0 {name=l13 lab=ref_zero[1:9],ref_comp}
C {devices/lab_pin.sym} 1260 520 0 0 {name=l14 lab=vss}
T {nulling resistor, 10 units of
W 0.69 L 13.485, about 69 kohm} 1300 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 800 0 0 {name=RREF[1:80] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l15 lab=ref_top,ref[1:79]}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l16 lab=ref[1:79],vss}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l17 lab=vss}
T {Rref, 80 units of W 0.69 L 13.485:
vref / Rref about 2.2 uA} 1300 850 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 200 0 0 {name=MMIR W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1460 0 1460 170 {lab=vdd}
N 1460 200 1460 170 {lab=vdd}
N 1040 420 1400 420 {lab=servo_out}
N 1400 420 1400 200 {lab=servo_out}
N 1400 200 1420 200 {lab=servo_out}
N 1460 230 1460 1120 {lab=mirror_gate}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1180 0 0 {name=MND W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 1120 1460 1150 {lab=mirror_gate}
N 1420 1180 1400 1180 {lab=mirror_gate}
N 1400 1180 1400 1120 {lab=mirror_gate}
N 1400 1120 1460 1120 {lab=mirror_gate}
N 1460 1210 1460 1300 {lab=vss}
N 1460 1180 1460 1210 {lab=vss}
T {2/4 long channel for
mirror accuracy, as MSINK} 1480 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1180 0 0 {name=MPDMIRROR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1460 1120 1660 1120 {lab=mirror_gate}
N 1660 1120 1660 1150 {lab=mirror_gate}
N 1660 1210 1660 1300 {lab=vss}
N 1660 1180 1660 1210 {lab=vss}
C {devices/lab_pin.sym} 1620 1180 0 0 {name=l18 lab=en_b}

C {sky130_fd_pr/res_high_po.sym} 1860 100 0 0 {name=RLAD[1:6] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 70 0 0 {name=l19 lab=vdd,ladder[1:5]}
C {devices/lab_pin.sym} 1860 130 0 0 {name=l20 lab=ladder[1:6]}
C {devices/lab_pin.sym} 1840 100 0 0 {name=l21 lab=vss}
T {fixed offset: 6 units, about 0.1 V of underdrive at code 31} 1600 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1860 240 0 0 {name=RLAD[7:22] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 210 0 0 {name=l22 lab=ladder[6:21]}
C {devices/lab_pin.sym} 1860 270 0 0 {name=l23 lab=ladder[7:22]}
C {devices/lab_pin.sym} 1840 240 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 380 0 0 {name=RLAD[23:30] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 350 0 0 {name=l25 lab=ladder[22:29]}
C {devices/lab_pin.sym} 1860 410 0 0 {name=l26 lab=ladder[23:30]}
C {devices/lab_pin.sym} 1840 380 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 520 0 0 {name=RLAD[31:34] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 490 0 0 {name=l28 lab=ladder[30:33]}
C {devices/lab_pin.sym} 1860 550 0 0 {name=l29 lab=ladder[31:34]}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 660 0 0 {name=RLAD[35:36] W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 630 0 0 {name=l31 lab=ladder[34:35]}
C {devices/lab_pin.sym} 1860 690 0 0 {name=l32 lab=ladder[35:36]}
C {devices/lab_pin.sym} 1840 660 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1860 800 0 0 {name=RLAD37 W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l34 lab=vss}
N 1860 740 1860 770 {lab=ladder[36]}
N 1860 740 2180 740 {lab=ladder[36]}
C {devices/lab_wire.sym} 2040 740 0 0 {name=l35 lab=ladder[36]}
N 1860 830 1860 900 {lab=ladder_tap}
N 1860 900 2180 900 {lab=ladder_tap}

C {sky130_fd_pr/pfet_01v8.sym} 2160 240 0 0 {name=MSW4 W=20 L=0.15 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 380 0 0 {name=MSW3 W=30 L=0.15 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 520 0 0 {name=MSW2 W=40 L=0.15 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 660 0 0 {name=MSW1 W=60 L=0.15 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2160 800 0 0 {name=MSW0 W=80 L=0.15 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2180 170 2180 210 {lab=ladder[6]}
C {devices/lab_pin.sym} 2180 170 0 1 {name=l36 lab=ladder[6]}
N 2180 270 2180 350 {lab=ladder[22]}
C {devices/lab_wire.sym} 2180 310 0 1 {name=l37 lab=ladder[22]}
N 2180 410 2180 490 {lab=ladder[30]}
C {devices/lab_wire.sym} 2180 450 0 1 {name=l38 lab=ladder[30]}
N 2180 550 2180 630 {lab=ladder[34]}
C {devices/lab_wire.sym} 2180 590 0 1 {name=l39 lab=ladder[34]}
N 2180 690 2180 740 {lab=ladder[36]}
N 2180 740 2180 770 {lab=ladder[36]}
N 2180 830 2180 900 {lab=ladder_tap}
C {devices/lab_pin.sym} 2140 240 0 0 {name=l40 lab=code_b4}
C {devices/lab_pin.sym} 2140 380 0 0 {name=l41 lab=code_b3}
C {devices/lab_pin.sym} 2140 520 0 0 {name=l42 lab=code_b2}
C {devices/lab_pin.sym} 2140 660 0 0 {name=l43 lab=code_b1}
C {devices/lab_pin.sym} 2140 800 0 0 {name=l44 lab=code_b0}
C {devices/lab_pin.sym} 2180 240 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2180 380 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 2180 520 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2180 660 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2180 800 0 1 {name=l49 lab=vdd}
T {source at vdd - 0.10 V,
W 20 for 0.21 kohm} 2258 252 0 0 0.15 0.15 {}
T {source down to vdd - 0.35 V,
W 30 for 0.28 kohm} 2258 392 0 0 0.15 0.15 {}
T {source down to vdd - 0.47 V,
W 40 for 0.40 kohm} 2258 532 0 0 0.15 0.15 {}
T {source down to vdd - 0.53 V,
W 60 for 0.45 kohm} 2258 672 0 0 0.15 0.15 {}
T {source down to vdd - 0.57 V,
W 80 for 0.48 kohm} 2258 812 0 0 0.15 0.15 {}
T {binary segments of 16, 8, 4, 2 and 1 units (W 0.69 L 13.485 as every unit), each
bypassed while its code bit is high by a pfet_01v8 switch at L 0.15. An off switch has
its gate only the fixed units' 90 mV above its source, where the former lvt 20/0.35
switch leaked 141 nA at fs, 70 C and this one leaks 0.2 nA. Each W keeps the on-resistance
at ss, 1.62 V, 0 C, at the lowest source voltage that its codes leave it, at or below
the former switch's (under 0.5 kohm, a fourteenth of a unit)} 1600 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1180 0 0 {name=MSINK W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2180 900 2180 1150 {lab=ladder_tap}
N 1660 1120 2140 1120 {lab=mirror_gate}
C {devices/lab_wire.sym} 1820 1120 0 0 {name=l50 lab=mirror_gate}
N 2140 1120 2140 1180 {lab=mirror_gate}
N 2180 1210 2180 1300 {lab=vss}
N 2180 1180 2180 1210 {lab=vss}
T {ladder sink, 2/4} 2200 1220 0 0 0.2 0.2 {}

N 2180 900 2360 900 {lab=ladder_tap}
C {devices/lab_wire.sym} 2340 900 0 0 {name=l51 lab=ladder_tap}
C {sky130_fd_pr/nfet_01v8.sym} 2380 900 0 0 {name=MAIN W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2660 900 0 1 {name=MAFB W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 900 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 2640 900 0 0 {name=l53 lab=vss}
N 2400 930 2400 960 {lab=amp_tail}
N 2640 930 2640 960 {lab=amp_tail}
N 2400 960 2520 960 {lab=amp_tail}
C {devices/lab_wire.sym} 2500 960 0 0 {name=l54 lab=amp_tail}
N 2520 960 2640 960 {lab=amp_tail}
N 2520 960 2520 1150 {lab=amp_tail}
T {nfet_01v8 4/1 pair, matched. Its threshold keeps 86 mV or more
across each input at code 31 with sf at 0 C, where the lvt pair had 7 to 31 mV,
and leaves the tail 0.38 V above vss at code 0 (ss, 1.62 V, 0 C).
Its kit mismatch is 0.6 times the lvt device's} 2540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1180 0 0 {name=MATAIL W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2140 1120 2480 1120 {lab=mirror_gate}
N 2480 1120 2480 1180 {lab=mirror_gate}
N 2520 1210 2520 1300 {lab=vss}
N 2520 1180 2520 1210 {lab=vss}
T {1/4, 1 uA tail} 2540 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 200 0 1 {name=MALO W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 200 0 0 {name=MALD W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2400 0 2400 170 {lab=vdd}
N 2400 200 2400 170 {lab=vdd}
N 2640 0 2640 170 {lab=vdd}
N 2640 200 2640 170 {lab=vdd}
N 2440 200 2520 200 {lab=amp_mirror}
N 2520 200 2600 200 {lab=amp_mirror}
N 2520 200 2520 260 {lab=amp_mirror}
N 2520 260 2640 260 {lab=amp_mirror}
C {devices/lab_wire.sym} 2630 260 0 0 {name=l55 lab=amp_mirror}
N 2640 230 2640 260 {lab=amp_mirror}
N 2640 260 2640 870 {lab=amp_mirror}
N 2400 230 2400 420 {lab=pass_gate}
N 2400 420 2400 870 {lab=pass_gate}
T {lvt 1/1 mirror load} 2440 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2820 200 0 0 {name=MPUPASS W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2840 0 2840 170 {lab=vdd}
N 2840 200 2840 170 {lab=vdd}
C {devices/lab_pin.sym} 2800 200 0 0 {name=l56 lab=en}
N 2840 230 2840 420 {lab=pass_gate}
N 2400 420 2840 420 {lab=pass_gate}
C {devices/lab_wire.sym} 2820 420 0 0 {name=l57 lab=pass_gate}

C {sky130_fd_pr/pfet_01v8_hvt.sym} 3040 100 0 0 {name=MHEAD W=20 L=0.15 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
N 3060 0 3060 70 {lab=vdd}
N 3060 100 3060 70 {lab=vdd}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l58 lab=en_b}
N 3060 130 3060 210 {lab=pass_source}
C {devices/lab_wire.sym} 3060 170 0 0 {name=l59 lab=pass_source}
T {hvt 20/0.15 header blocks the
lvt pass device in retention} 3200 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 240 0 0 {name=MPASS W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3060 240 0 1 {name=l60 lab=vdd}
N 2840 420 2960 420 {lab=pass_gate}
N 2960 420 2960 240 {lab=pass_gate}
N 2960 240 3020 240 {lab=pass_gate}
T {lvt 20/0.5 pass device} 3120 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2960 480 2 0 {name=CC1 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
N 2960 420 2960 450 {lab=pass_gate}
N 2960 510 2960 540 {lab=miller}
C {devices/lab_wire.sym} 2960 525 0 1 {name=l61 lab=miller}
C {sky130_fd_pr/res_high_po.sym} 2960 570 2 0 {name=RZ3 W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
N 2960 600 2960 630 {lab=zero_2}
C {devices/lab_wire.sym} 2960 615 0 1 {name=l62 lab=zero_2}
C {sky130_fd_pr/res_high_po.sym} 2960 660 2 0 {name=RZ2 W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
N 2960 690 2960 720 {lab=zero_1}
C {devices/lab_wire.sym} 2960 705 0 1 {name=l63 lab=zero_1}
C {sky130_fd_pr/res_high_po.sym} 2960 750 2 0 {name=RZ1 W=0.69 L=13.485 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2980 570 0 1 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2980 660 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2980 750 0 1 {name=l66 lab=vss}
T {Miller cap 1.5 pF with 3 units
of W 0.69 L 13.485, about 21 kohm} 3000 470 0 0 0.2 0.2 {}
N 2960 780 2960 900 {lab=vwl}
N 2680 900 2960 900 {lab=vwl}
N 2960 900 3060 900 {lab=vwl}
N 3060 270 3060 600 {lab=vwl}
N 3060 600 3060 900 {lab=vwl}
N 3060 900 3060 1150 {lab=vwl}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1180 0 0 {name=MBLEED W=5.8 L=4 nf=1 mult=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2480 1120 3020 1120 {lab=mirror_gate}
N 3020 1120 3020 1180 {lab=mirror_gate}
N 3060 1210 3060 1300 {lab=vss}
N 3060 1180 3060 1210 {lab=vss}
T {5.8/4 bleeder, 7.6 uA
at tt: W 6 left the idle
current over 18.4 uA} 3080 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 1180 0 0 {name=MPDOUT W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3060 600 3260 600 {lab=vwl}
N 3260 600 3260 1150 {lab=vwl}
N 3260 1210 3260 1300 {lab=vss}
N 3260 1180 3260 1210 {lab=vss}
C {devices/lab_pin.sym} 3220 1180 0 0 {name=l67 lab=en_b}
T {pulls vwl to vss
in retention} 3280 1220 0 0 0.2 0.2 {}
N 3260 600 3400 600 {lab=vwl}
N 3400 600 3520 600 {lab=vwl}
N 3520 600 3640 600 {lab=vwl}
N 3640 600 3760 600 {lab=vwl}
N 3760 600 3880 600 {lab=vwl}
N 3880 600 4000 600 {lab=vwl}
N 4000 600 4120 600 {lab=vwl}
N 4120 600 4240 600 {lab=vwl}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 700 0 0 {name=CRES1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3520 700 0 0 {name=CRES2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 700 0 0 {name=CRES3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3760 700 0 0 {name=CRES4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3880 700 0 0 {name=CRES5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 700 0 0 {name=CRES6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4120 700 0 0 {name=CRES7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 3400 600 3400 670 {lab=vwl}
N 3520 600 3520 670 {lab=vwl}
N 3640 600 3640 670 {lab=vwl}
N 3760 600 3760 670 {lab=vwl}
N 3880 600 3880 670 {lab=vwl}
N 4000 600 4000 670 {lab=vwl}
N 4120 600 4120 670 {lab=vwl}
N 3400 730 3400 1300 {lab=vss}
N 3520 730 3520 1300 {lab=vss}
N 3640 730 3640 1300 {lab=vss}
N 3760 730 3760 1300 {lab=vss}
N 3880 730 3880 1300 {lab=vss}
N 4000 730 4000 1300 {lab=vss}
N 4120 730 4120 1300 {lab=vss}
T {reservoir, 7 x 1.8 pF: the second pole sits at gm(MPASS) / Cres} 3400 520 0 0 0.2 0.2 {}

N 0 1450 2280 1450 {lab=vdd}
N 0 1850 2280 1850 {lab=vss}
C {devices/lab_pin.sym} 0 1450 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l69 lab=vss}
T {minimum 0.42/0.5 inverters: en and the code bits arrive as sc_hd levels at vdd} 0 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 1560 0 0 {name=MENP W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 1740 0 0 {name=MENN W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 180 1450 180 1530 {lab=vdd}
N 180 1560 180 1530 {lab=vdd}
N 180 1770 180 1850 {lab=vss}
N 180 1740 180 1770 {lab=vss}
N 180 1590 180 1650 {lab=en_b}
N 180 1650 180 1710 {lab=en_b}
N 180 1650 240 1650 {lab=en_b}
C {devices/lab_pin.sym} 240 1650 0 1 {name=l70 lab=en_b}
N 140 1560 140 1650 {lab=en}
N 140 1650 140 1740 {lab=en}
N 60 1650 140 1650 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 580 1560 0 0 {name=MCP0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 1740 0 0 {name=MCN0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 1450 600 1530 {lab=vdd}
N 600 1560 600 1530 {lab=vdd}
N 600 1770 600 1850 {lab=vss}
N 600 1740 600 1770 {lab=vss}
N 600 1590 600 1650 {lab=code_b0}
N 600 1650 600 1710 {lab=code_b0}
N 600 1650 660 1650 {lab=code_b0}
C {devices/lab_pin.sym} 660 1650 0 1 {name=l71 lab=code_b0}
N 560 1560 560 1650 {lab=code0}
N 560 1650 560 1740 {lab=code0}
N 480 1650 560 1650 {lab=code0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1560 0 0 {name=MCP1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1740 0 0 {name=MCN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 1450 1020 1530 {lab=vdd}
N 1020 1560 1020 1530 {lab=vdd}
N 1020 1770 1020 1850 {lab=vss}
N 1020 1740 1020 1770 {lab=vss}
N 1020 1590 1020 1650 {lab=code_b1}
N 1020 1650 1020 1710 {lab=code_b1}
N 1020 1650 1080 1650 {lab=code_b1}
C {devices/lab_pin.sym} 1080 1650 0 1 {name=l72 lab=code_b1}
N 980 1560 980 1650 {lab=code1}
N 980 1650 980 1740 {lab=code1}
N 900 1650 980 1650 {lab=code1}
C {sky130_fd_pr/pfet_01v8.sym} 1420 1560 0 0 {name=MCP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 1740 0 0 {name=MCN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1440 1450 1440 1530 {lab=vdd}
N 1440 1560 1440 1530 {lab=vdd}
N 1440 1770 1440 1850 {lab=vss}
N 1440 1740 1440 1770 {lab=vss}
N 1440 1590 1440 1650 {lab=code_b2}
N 1440 1650 1440 1710 {lab=code_b2}
N 1440 1650 1500 1650 {lab=code_b2}
C {devices/lab_pin.sym} 1500 1650 0 1 {name=l73 lab=code_b2}
N 1400 1560 1400 1650 {lab=code2}
N 1400 1650 1400 1740 {lab=code2}
N 1320 1650 1400 1650 {lab=code2}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1560 0 0 {name=MCP3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1740 0 0 {name=MCN3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1860 1450 1860 1530 {lab=vdd}
N 1860 1560 1860 1530 {lab=vdd}
N 1860 1770 1860 1850 {lab=vss}
N 1860 1740 1860 1770 {lab=vss}
N 1860 1590 1860 1650 {lab=code_b3}
N 1860 1650 1860 1710 {lab=code_b3}
N 1860 1650 1920 1650 {lab=code_b3}
C {devices/lab_pin.sym} 1920 1650 0 1 {name=l74 lab=code_b3}
N 1820 1560 1820 1650 {lab=code3}
N 1820 1650 1820 1740 {lab=code3}
N 1740 1650 1820 1650 {lab=code3}
C {sky130_fd_pr/pfet_01v8.sym} 2260 1560 0 0 {name=MCP4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1740 0 0 {name=MCN4 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2280 1450 2280 1530 {lab=vdd}
N 2280 1560 2280 1530 {lab=vdd}
N 2280 1770 2280 1850 {lab=vss}
N 2280 1740 2280 1770 {lab=vss}
N 2280 1590 2280 1650 {lab=code_b4}
N 2280 1650 2280 1710 {lab=code_b4}
N 2280 1650 2340 1650 {lab=code_b4}
C {devices/lab_pin.sym} 2340 1650 0 1 {name=l75 lab=code_b4}
N 2240 1560 2240 1650 {lab=code4}
N 2240 1650 2240 1740 {lab=code4}
N 2160 1650 2240 1650 {lab=code4}
