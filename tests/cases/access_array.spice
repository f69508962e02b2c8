* the far row of a flat array as signoff extract writes it, one cell a column,
* and the input pair of the sense amplifier
.subckt sram_array bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl15 vdd vss
X1 xcell_r15_c0_q xcell_r15_c0_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 vss xcell_r15_c0_q xcell_r15_c0_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 xcell_r15_c0_q wl15 bl0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 blb0 wl15 xcell_r15_c0_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 vdd xcell_r15_c0_qb xcell_r15_c0_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X6 xcell_r15_c0_qb xcell_r15_c0_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X7 xcell_r15_c1_q xcell_r15_c1_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 vss xcell_r15_c1_q xcell_r15_c1_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X9 xcell_r15_c1_q wl15 bl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 blb1 wl15 xcell_r15_c1_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X11 vdd xcell_r15_c1_qb xcell_r15_c1_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X12 xcell_r15_c1_qb xcell_r15_c1_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X13 xcell_r15_c2_q xcell_r15_c2_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X14 vss xcell_r15_c2_q xcell_r15_c2_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 xcell_r15_c2_q wl15 bl2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X16 blb2 wl15 xcell_r15_c2_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X17 vdd xcell_r15_c2_qb xcell_r15_c2_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X18 xcell_r15_c2_qb xcell_r15_c2_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X19 xcell_r15_c3_q xcell_r15_c3_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X20 vss xcell_r15_c3_q xcell_r15_c3_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X21 xcell_r15_c3_q wl15 bl3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X22 blb3 wl15 xcell_r15_c3_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X23 vdd xcell_r15_c3_qb xcell_r15_c3_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X24 xcell_r15_c3_qb xcell_r15_c3_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X25 xcell_r15_c4_q xcell_r15_c4_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X26 vss xcell_r15_c4_q xcell_r15_c4_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X27 xcell_r15_c4_q wl15 bl4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X28 blb4 wl15 xcell_r15_c4_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X29 vdd xcell_r15_c4_qb xcell_r15_c4_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X30 xcell_r15_c4_qb xcell_r15_c4_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X31 xcell_r15_c5_q xcell_r15_c5_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X32 vss xcell_r15_c5_q xcell_r15_c5_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X33 xcell_r15_c5_q wl15 bl5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X34 blb5 wl15 xcell_r15_c5_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X35 vdd xcell_r15_c5_qb xcell_r15_c5_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X36 xcell_r15_c5_qb xcell_r15_c5_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X37 xcell_r15_c6_q xcell_r15_c6_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X38 vss xcell_r15_c6_q xcell_r15_c6_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X39 xcell_r15_c6_q wl15 bl6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X40 blb6 wl15 xcell_r15_c6_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X41 vdd xcell_r15_c6_qb xcell_r15_c6_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X42 xcell_r15_c6_qb xcell_r15_c6_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X43 xcell_r15_c7_q xcell_r15_c7_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X44 vss xcell_r15_c7_q xcell_r15_c7_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X45 xcell_r15_c7_q wl15 bl7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X46 blb7 wl15 xcell_r15_c7_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X47 vdd xcell_r15_c7_qb xcell_r15_c7_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X48 xcell_r15_c7_qb xcell_r15_c7_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X49 xcell_r15_c8_q xcell_r15_c8_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X50 vss xcell_r15_c8_q xcell_r15_c8_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X51 xcell_r15_c8_q wl15 bl8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X52 blb8 wl15 xcell_r15_c8_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X53 vdd xcell_r15_c8_qb xcell_r15_c8_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X54 xcell_r15_c8_qb xcell_r15_c8_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X55 xcell_r15_c9_q xcell_r15_c9_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X56 vss xcell_r15_c9_q xcell_r15_c9_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X57 xcell_r15_c9_q wl15 bl9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X58 blb9 wl15 xcell_r15_c9_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X59 vdd xcell_r15_c9_qb xcell_r15_c9_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X60 xcell_r15_c9_qb xcell_r15_c9_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X61 xcell_r15_c10_q xcell_r15_c10_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X62 vss xcell_r15_c10_q xcell_r15_c10_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X63 xcell_r15_c10_q wl15 bl10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X64 blb10 wl15 xcell_r15_c10_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X65 vdd xcell_r15_c10_qb xcell_r15_c10_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X66 xcell_r15_c10_qb xcell_r15_c10_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X67 xcell_r15_c11_q xcell_r15_c11_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X68 vss xcell_r15_c11_q xcell_r15_c11_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X69 xcell_r15_c11_q wl15 bl11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X70 blb11 wl15 xcell_r15_c11_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X71 vdd xcell_r15_c11_qb xcell_r15_c11_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X72 xcell_r15_c11_qb xcell_r15_c11_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X73 xcell_r15_c12_q xcell_r15_c12_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X74 vss xcell_r15_c12_q xcell_r15_c12_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X75 xcell_r15_c12_q wl15 bl12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X76 blb12 wl15 xcell_r15_c12_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X77 vdd xcell_r15_c12_qb xcell_r15_c12_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X78 xcell_r15_c12_qb xcell_r15_c12_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X79 xcell_r15_c13_q xcell_r15_c13_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X80 vss xcell_r15_c13_q xcell_r15_c13_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X81 xcell_r15_c13_q wl15 bl13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X82 blb13 wl15 xcell_r15_c13_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X83 vdd xcell_r15_c13_qb xcell_r15_c13_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X84 xcell_r15_c13_qb xcell_r15_c13_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X85 xcell_r15_c14_q xcell_r15_c14_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X86 vss xcell_r15_c14_q xcell_r15_c14_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X87 xcell_r15_c14_q wl15 bl14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X88 blb14 wl15 xcell_r15_c14_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X89 vdd xcell_r15_c14_qb xcell_r15_c14_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X90 xcell_r15_c14_qb xcell_r15_c14_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X91 xcell_r15_c15_q xcell_r15_c15_qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X92 vss xcell_r15_c15_q xcell_r15_c15_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X93 xcell_r15_c15_q wl15 bl15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X94 blb15 wl15 xcell_r15_c15_qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X95 vdd xcell_r15_c15_qb xcell_r15_c15_q vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
X96 xcell_r15_c15_qb xcell_r15_c15_q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.8
.ends sram_array
.subckt sense_amp bl blb sae dout vdd vss
XINL dl bl tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
XINR dr blb tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
.ends
