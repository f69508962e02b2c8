v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W 0.84: a 16-cell bitline restored in 0.7 ns at ss, 1.62 V, 0 C} 230 -20 0 0 0.25 0.25 {}
T {nrd, nrs 0.14/W: the model's default, which the drawn devices carry} 230 10 0 0 0.25 0.25 {}
N -260 -60 140 -60 {lab=vdd}
N -140 -60 -140 -30 {lab=vdd}
N 140 -60 140 -30 {lab=vdd}
N -140 0 -120 0 {lab=vdd}
N -120 0 -120 -60 {lab=vdd}
N 140 0 120 0 {lab=vdd}
N 120 0 120 -60 {lab=vdd}
N 0 120 0 -60 {lab=vdd}
N -140 30 -140 260 {lab=bl}
N 140 30 140 260 {lab=blb}
N -30 120 -140 120 {lab=bl}
N 30 120 140 120 {lab=blb}
N -260 200 180 200 {lab=pre_n}
N -180 0 -180 200 {lab=pre_n}
N 180 0 180 200 {lab=pre_n}
N 0 160 0 200 {lab=pre_n}
C {devices/iopin.sym} -140 260 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 140 260 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -260 200 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} -260 -60 0 1 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 0 {name=PPRE_BL W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 1 {name=PPRE_BLB W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 140 3 0 {name=PEQUALIZE W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
