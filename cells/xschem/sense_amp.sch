v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=TAIL L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 670 0 0 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 80 700 0 0 {name=l2 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 120 730 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 700 0 0 {name=l4 sig_type=std_logic lab=vss}
T {short wide tail: fast resolution at ss, and a common device adds no offset} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 560 0 0 {name=INL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 0 {name=l5 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 80 560 0 0 {name=l6 sig_type=std_logic lab=bl}
C {devices/lab_pin.sym} 120 590 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 120 560 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small nfet pair: little gate charge to kick into the bitlines} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 560 0 0 {name=INR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l9 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 280 560 0 0 {name=l10 sig_type=std_logic lab=blb}
C {devices/lab_pin.sym} 320 590 0 0 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 560 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=NXL L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 390 0 0 {name=l13 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 80 420 0 0 {name=l14 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 120 450 0 0 {name=l15 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 120 420 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch pairs long for offset} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 420 0 0 {name=NXR L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 0 {name=l17 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 280 420 0 0 {name=l18 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 320 450 0 0 {name=l19 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 320 420 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=PXL L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 250 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 280 0 0 {name=l22 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 120 310 0 0 {name=l23 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 120 280 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 280 0 0 {name=PXR L=0.5 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 250 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 280 0 0 {name=l26 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 320 310 0 0 {name=l27 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 320 280 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 280 0 0 {name=RXL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 250 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 280 0 0 {name=l30 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 520 310 0 0 {name=l31 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 520 280 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {reset, long: its turn-off skew adds offset} 440 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 280 0 0 {name=RXR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 280 0 0 {name=l34 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 720 310 0 0 {name=l35 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 720 280 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=RDL L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 390 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 420 0 0 {name=l38 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 520 450 0 0 {name=l39 sig_type=std_logic lab=dl}
C {devices/lab_pin.sym} 520 420 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=RDR L=0.5 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 390 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 420 0 0 {name=l42 sig_type=std_logic lab=sae}
C {devices/lab_pin.sym} 720 450 0 0 {name=l43 sig_type=std_logic lab=dr}
C {devices/lab_pin.sym} 720 420 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 280 0 0 {name=PSL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 310 0 0 {name=l201 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 880 280 0 0 {name=l202 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 920 250 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 280 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 420 0 0 {name=NSL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 390 0 0 {name=l205 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 880 420 0 0 {name=l206 sig_type=std_logic lab=xl}
C {devices/lab_pin.sym} 920 450 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 420 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 280 0 0 {name=PSR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l209 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1080 280 0 0 {name=l210 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1120 250 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 280 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=NSR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 0 {name=l213 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l214 sig_type=std_logic lab=xr}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l216 sig_type=std_logic lab=vss}
T {one identical inverter on each output: the same load in either history} 840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 280 0 0 {name=PQA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l217 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l218 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 280 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 420 0 0 {name=PQB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l221 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l222 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l223 sig_type=std_logic lab=pq}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 560 0 0 {name=NQA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l225 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l226 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 560 0 0 {name=NQB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l229 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1480 560 0 0 {name=l230 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 560 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 280 0 0 {name=PBA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l233 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l234 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1720 250 0 0 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 280 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 420 0 0 {name=PBB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 450 0 0 {name=l237 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 420 0 0 {name=l238 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1720 390 0 0 {name=l239 sig_type=std_logic lab=pqb}
C {devices/lab_pin.sym} 1720 420 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=NBA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 530 0 0 {name=l241 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1680 560 0 0 {name=l242 sig_type=std_logic lab=sl}
C {devices/lab_pin.sym} 1720 590 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 560 0 0 {name=NBB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 530 0 0 {name=l245 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l246 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1920 590 0 0 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 560 0 0 {name=l248 sig_type=std_logic lab=vss}
T {nor latch: both inverters sit low while the StrongARM resets; wide hvt pull-ups in series, low leakage} 1240 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 280 0 0 {name=POUT L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 310 0 0 {name=l249 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 2080 280 0 0 {name=l250 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 250 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 280 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 420 0 0 {name=NOUT L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l253 sig_type=std_logic lab=dout}
C {devices/lab_pin.sym} 2080 420 0 0 {name=l254 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 420 0 0 {name=l256 sig_type=std_logic lab=vss}
T {output buffer} 2040 460 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=bl}
C {devices/lab_pin.sym} -300 100 0 0 {name=l85 sig_type=std_logic lab=bl}
C {devices/ipin.sym} -300 160 0 0 {name=p2 lab=blb}
C {devices/lab_pin.sym} -300 160 0 0 {name=l86 sig_type=std_logic lab=blb}
C {devices/ipin.sym} -300 220 0 0 {name=p3 lab=sae}
C {devices/lab_pin.sym} -300 220 0 0 {name=l87 sig_type=std_logic lab=sae}
C {devices/opin.sym} -300 280 0 0 {name=p4 lab=dout}
C {devices/lab_pin.sym} -300 280 0 0 {name=l88 sig_type=std_logic lab=dout}
C {devices/iopin.sym} -300 340 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} -300 340 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} -300 400 0 0 {name=l90 sig_type=std_logic lab=vss}
