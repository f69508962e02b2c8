v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RX, RD reset, L 0.5: long, because their turn-off skew adds offset} -560 -390 0 0 0.2 0.2 {}
T {NX, PX latch pairs, L 0.5: long for offset} -560 -360 0 0 0.2 0.2 {}
T {PS, NS: one identical inverter on each output,
so the same load in either history} 700 -390 0 0 0.2 0.2 {}
T {nor latch: both inverters sit low while the StrongARM resets} 1180 -390 0 0 0.2 0.2 {}
T {PQ, PB hvt, W 1.68: wide pull-ups in series, low leakage} 1180 -360 0 0 0.2 0.2 {}
T {output buffer} 2140 -360 0 0 0.2 0.2 {}
T {INL, INR, L 0.5: a small nfet pair, little gate charge to kick into the bitlines} -560 350 0 0 0.2 0.2 {}
T {TAIL short and wide: fast resolution at ss, and a common device adds no offset} -560 380 0 0 0.2 0.2 {}
T {nrd, nrs 0.14/W: the model's default, which an extracted device gets} 700 350 0 0 0.2 0.2 {}
N -560 -300 2220 -300 {lab=vdd}
N -560 320 2220 320 {lab=vss}
N -480 -250 -480 -300 {lab=vdd}
N -480 -220 -460 -220 {lab=vdd}
N -460 -220 -460 -300 {lab=vdd}
N -280 -250 -280 -300 {lab=vdd}
N -280 -220 -260 -220 {lab=vdd}
N -260 -220 -260 -300 {lab=vdd}
N -100 -250 -100 -300 {lab=vdd}
N -100 -220 -120 -220 {lab=vdd}
N -120 -220 -120 -300 {lab=vdd}
N 100 -250 100 -300 {lab=vdd}
N 100 -220 120 -220 {lab=vdd}
N 120 -220 120 -300 {lab=vdd}
N 280 -250 280 -300 {lab=vdd}
N 280 -220 260 -220 {lab=vdd}
N 260 -220 260 -300 {lab=vdd}
N 480 -250 480 -300 {lab=vdd}
N 480 -220 460 -220 {lab=vdd}
N 460 -220 460 -300 {lab=vdd}
N -100 -190 -100 -90 {lab=xl}
N 100 -190 100 -90 {lab=xr}
N -60 -220 -60 -60 {lab=xr}
N 60 -220 60 -60 {lab=xl}
N -60 -140 100 -140 {lab=xr}
N 60 -120 -100 -120 {lab=xl}
N -280 -190 -280 -160 {lab=xl}
N -280 -160 -100 -160 {lab=xl}
N 280 -190 280 -160 {lab=xr}
N 280 -160 100 -160 {lab=xr}
N -480 -190 -480 20 {lab=dl}
N -480 20 -100 20 {lab=dl}
N 480 -190 480 20 {lab=dr}
N 480 20 100 20 {lab=dr}
N -100 -30 -100 70 {lab=dl}
N 100 -30 100 70 {lab=dr}
N -100 -60 -120 -60 {lab=vss}
N -120 -60 -120 0 {lab=vss}
N 100 -60 120 -60 {lab=vss}
N 120 -60 120 0 {lab=vss}
N -100 100 -80 100 {lab=vss}
N -80 100 -80 40 {lab=vss}
N 100 100 80 100 {lab=vss}
N 80 100 80 40 {lab=vss}
N -560 100 -140 100 {lab=bl}
N 140 100 560 100 {lab=blb}
N -100 130 -100 160 {lab=tail}
N 100 130 100 160 {lab=tail}
N -100 160 0 160 {lab=tail}
N 0 160 100 160 {lab=tail}
N 0 160 0 210 {lab=tail}
N -560 240 -40 240 {lab=sae}
N 0 270 0 320 {lab=vss}
N 0 240 20 240 {lab=vss}
N 20 240 20 320 {lab=vss}
N 780 -250 780 -300 {lab=vdd}
N 780 -220 800 -220 {lab=vdd}
N 800 -220 800 -300 {lab=vdd}
N 780 270 780 320 {lab=vss}
N 780 240 800 240 {lab=vss}
N 800 240 800 320 {lab=vss}
N 740 -220 740 240 {lab=xl}
N 700 0 740 0 {lab=xl}
N 780 -190 780 210 {lab=sl}
N 780 40 820 40 {lab=sl}
N 1020 -250 1020 -300 {lab=vdd}
N 1020 -220 1040 -220 {lab=vdd}
N 1040 -220 1040 -300 {lab=vdd}
N 1020 270 1020 320 {lab=vss}
N 1020 240 1040 240 {lab=vss}
N 1040 240 1040 320 {lab=vss}
N 980 -220 980 240 {lab=xr}
N 940 0 980 0 {lab=xr}
N 1020 -190 1020 210 {lab=sr}
N 1020 0 1180 0 {lab=sr}
N 1260 -220 1180 -220 {lab=sr}
N 1260 240 1180 240 {lab=sr}
N 1180 -220 1180 240 {lab=sr}
N 1300 -250 1300 -300 {lab=vdd}
N 1300 -220 1320 -220 {lab=vdd}
N 1320 -220 1320 -300 {lab=vdd}
N 1300 -190 1300 -110 {lab=pq}
N 1300 -80 1280 -80 {lab=vdd}
N 1280 -80 1280 -20 {lab=vdd}
N 1300 -50 1300 210 {lab=q}
N 1300 180 1480 180 {lab=q}
N 1480 180 1480 210 {lab=q}
N 1300 270 1300 320 {lab=vss}
N 1300 240 1320 240 {lab=vss}
N 1320 240 1320 320 {lab=vss}
N 1480 270 1480 320 {lab=vss}
N 1480 240 1460 240 {lab=vss}
N 1460 240 1460 320 {lab=vss}
N 1340 -80 1520 -80 {lab=qb}
N 1520 -80 1520 240 {lab=qb}
N 1900 -250 1900 -300 {lab=vdd}
N 1900 -220 1880 -220 {lab=vdd}
N 1880 -220 1880 -300 {lab=vdd}
N 1900 -190 1900 -110 {lab=pqb}
N 1900 -80 1920 -80 {lab=vdd}
N 1920 -80 1920 -20 {lab=vdd}
N 1900 -50 1900 210 {lab=qb}
N 1900 180 1720 180 {lab=qb}
N 1720 180 1720 210 {lab=qb}
N 1900 270 1900 320 {lab=vss}
N 1900 240 1880 240 {lab=vss}
N 1880 240 1880 320 {lab=vss}
N 1720 270 1720 320 {lab=vss}
N 1720 240 1740 240 {lab=vss}
N 1740 240 1740 320 {lab=vss}
N 1860 -80 1680 -80 {lab=q}
N 1680 -80 1680 240 {lab=q}
N 1300 40 1680 40 {lab=q}
N 1900 60 1520 60 {lab=qb}
N 1900 0 2160 0 {lab=qb}
N 2160 -220 2160 240 {lab=qb}
N 2200 -250 2200 -300 {lab=vdd}
N 2200 -220 2220 -220 {lab=vdd}
N 2220 -220 2220 -300 {lab=vdd}
N 2200 270 2200 320 {lab=vss}
N 2200 240 2220 240 {lab=vss}
N 2220 240 2220 320 {lab=vss}
N 2200 -190 2200 210 {lab=dout}
N 2200 0 2280 0 {lab=dout}
C {devices/ipin.sym} -560 100 0 0 {name=p1 lab=bl}
C {devices/ipin.sym} 560 100 0 1 {name=p2 lab=blb}
C {devices/ipin.sym} -560 240 0 0 {name=p3 lab=sae}
C {devices/opin.sym} 2280 0 0 0 {name=p4 lab=dout}
C {devices/iopin.sym} -560 -300 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 320 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -20 240 0 0 {name=TAIL L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 100 0 0 {name=INL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 1 {name=INR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -60 0 1 {name=NXL L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 -60 0 0 {name=NXR L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -80 -220 0 1 {name=PXL L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 80 -220 0 0 {name=PXR L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -220 0 0 {name=RXL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -220 0 1 {name=RXR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -220 0 0 {name=RDL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 1 {name=RDR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -220 0 0 {name=PSL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 240 0 0 {name=NSL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -220 0 0 {name=PSR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 240 0 0 {name=NSR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1280 -220 0 0 {name=PQA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -80 0 1 {name=PQB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=NQA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 240 0 1 {name=NQB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1920 -220 0 1 {name=PBA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1880 -80 0 0 {name=PBB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 1 {name=NBA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=NBB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2180 -220 0 0 {name=POUT L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 240 0 0 {name=NOUT L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -220 0 0 {name=l1 lab=sae}
C {devices/lab_pin.sym} -320 -220 0 0 {name=l2 lab=sae}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l3 lab=sae}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l4 lab=sae}
C {devices/lab_pin.sym} -120 0 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -80 40 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 80 40 0 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} 0 190 0 0 {name=l9 lab=tail}
C {devices/lab_wire.sym} -100 50 0 0 {name=l10 lab=dl}
C {devices/lab_wire.sym} 100 50 0 0 {name=l11 lab=dr}
C {devices/lab_wire.sym} -100 -100 0 0 {name=l12 lab=xl}
C {devices/lab_wire.sym} 100 -100 0 0 {name=l13 lab=xr}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=xl}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=xr}
C {devices/lab_pin.sym} 820 40 0 1 {name=l16 lab=sl}
C {devices/lab_wire.sym} 1100 0 0 0 {name=l17 lab=sr}
C {devices/lab_pin.sym} 1280 -20 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l19 lab=vdd}
C {devices/lab_wire.sym} 1300 -150 0 0 {name=l20 lab=pq}
C {devices/lab_wire.sym} 1900 -150 0 0 {name=l21 lab=pqb}
C {devices/lab_wire.sym} 1300 100 0 0 {name=l22 lab=q}
C {devices/lab_wire.sym} 1900 100 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 1940 -220 0 1 {name=l24 lab=sl}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l25 lab=sl}
