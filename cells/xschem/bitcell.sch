v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PU hvt, L 0.8: weak, so the cell
stays writable at fs, and leaks little} -170 -230 0 0 0.25 0.25 {}
T {PD = PG: the underdrive holds the read margin after the 52 mV PD shift} -260 200 0 0 0.25 0.25 {}
T {nrd, nrs 0.14/W: the model's default, which the drawn devices carry} -260 230 0 0 0.25 0.25 {}
N -300 -260 200 -260 {lab=wl}
N -200 -260 -200 -40 {lab=wl}
N 200 -260 200 -40 {lab=wl}
N -100 -140 100 -140 {lab=vdd}
N -80 -140 -80 -100 {lab=vdd}
N -80 -70 -100 -70 {lab=vdd}
N -100 -70 -100 -140 {lab=vdd}
N 80 -140 80 -100 {lab=vdd}
N 80 -70 100 -70 {lab=vdd}
N 100 -70 100 -140 {lab=vdd}
N -80 -40 -80 40 {lab=q}
N 80 -40 80 40 {lab=qb}
N -40 -70 -40 70 {lab=qb}
N 40 -70 40 70 {lab=q}
N -80 -10 40 -10 {lab=q}
N 80 10 -40 10 {lab=qb}
N -170 0 -80 0 {lab=q}
N 170 0 80 0 {lab=qb}
N -230 0 -280 0 {lab=bl}
N -280 0 -280 300 {lab=bl}
N 230 0 280 0 {lab=blb}
N 280 0 280 300 {lab=blb}
N -200 140 200 140 {lab=vss}
N -80 100 -80 140 {lab=vss}
N -80 70 -100 70 {lab=vss}
N -100 70 -100 140 {lab=vss}
N 80 100 80 140 {lab=vss}
N 80 70 100 70 {lab=vss}
N 100 70 100 140 {lab=vss}
N -200 0 -200 140 {lab=vss}
N 200 0 200 140 {lab=vss}
N 0 140 0 170 {lab=vss}
C {devices/iopin.sym} -280 300 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 280 300 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -300 -260 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -100 -140 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 170 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -60 -70 0 1 {name=PUL W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -60 70 0 1 {name=PDL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 3 1 {name=PGL W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 60 -70 0 0 {name=PUR W=0.42 L=0.8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 70 0 0 {name=PDR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 1 0 {name=PGR W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -130 0 0 0 {name=l1 lab=q}
C {devices/lab_wire.sym} 130 0 0 0 {name=l2 lab=qb}
