v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PD = PG: the underdrive holds the read margin after the 52 mV PD shift} -260 -160 0 0 0.3 0.3 {}
T {PU hvt, L 0.8: weak pull-up keeps the cell writable at fs and leaks little} -260 -130 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=PUL W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=PDL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=q}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=qb}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=PGL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 0 {name=l9 lab=bl}
C {devices/lab_pin.sym} -220 100 0 0 {name=l10 lab=wl}
C {devices/lab_pin.sym} -180 130 0 0 {name=l11 lab=q}
C {devices/lab_pin.sym} -180 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=PUR W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=qb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=PDR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l17 lab=qb}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=q}
C {devices/lab_pin.sym} 320 180 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=PGR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l21 lab=blb}
C {devices/lab_pin.sym} 480 100 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 520 130 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 520 100 0 0 {name=l24 lab=vss}
