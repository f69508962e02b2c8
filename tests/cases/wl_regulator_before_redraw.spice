* xschem's netlist of the wl_regulator schematic at commit 7829837, written by make netlist
.subckt wl_regulator vwl vref en code0 code1 code2 code3 code4 vdd vss
*.PININFO vwl:O vref:I en:I code0:I code1:I code2:I code3:I code4:I vdd:B vss:B
XMENP en_b en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMENN en_b en vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XMBIAS bias_gate en_b vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMBIASD bias_gate bias_gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPDBIAS bias_gate en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMSTAIL servo_tail bias_gate vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMSFB servo_mirror ref_top servo_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMSIN servo_out vref servo_tail vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMSLD servo_mirror servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMSLO servo_out servo_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMPUSERVO servo_out en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMREF ref_top servo_out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMMIR mirror_gate servo_out vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XRREF1 ref_1 ref_top vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF2 ref_2 ref_1 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF3 ref_3 ref_2 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF4 ref_4 ref_3 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF5 ref_5 ref_4 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF6 ref_6 ref_5 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF7 ref_7 ref_6 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF8 ref_8 ref_7 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF9 ref_9 ref_8 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF10 ref_10 ref_9 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF11 ref_11 ref_10 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF12 ref_12 ref_11 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF13 ref_13 ref_12 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF14 ref_14 ref_13 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF15 ref_15 ref_14 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF16 ref_16 ref_15 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF17 ref_17 ref_16 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF18 ref_18 ref_17 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF19 ref_19 ref_18 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF20 ref_20 ref_19 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF21 ref_21 ref_20 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF22 ref_22 ref_21 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF23 ref_23 ref_22 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF24 ref_24 ref_23 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF25 ref_25 ref_24 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF26 ref_26 ref_25 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF27 ref_27 ref_26 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF28 ref_28 ref_27 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF29 ref_29 ref_28 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF30 ref_30 ref_29 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF31 ref_31 ref_30 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF32 ref_32 ref_31 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF33 ref_33 ref_32 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF34 ref_34 ref_33 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF35 ref_35 ref_34 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF36 ref_36 ref_35 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF37 ref_37 ref_36 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF38 ref_38 ref_37 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF39 ref_39 ref_38 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF40 ref_40 ref_39 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF41 ref_41 ref_40 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF42 ref_42 ref_41 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF43 ref_43 ref_42 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF44 ref_44 ref_43 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF45 ref_45 ref_44 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF46 ref_46 ref_45 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF47 ref_47 ref_46 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF48 ref_48 ref_47 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF49 ref_49 ref_48 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF50 ref_50 ref_49 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF51 ref_51 ref_50 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF52 ref_52 ref_51 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF53 ref_53 ref_52 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF54 ref_54 ref_53 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF55 ref_55 ref_54 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF56 ref_56 ref_55 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF57 ref_57 ref_56 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF58 ref_58 ref_57 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF59 ref_59 ref_58 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF60 ref_60 ref_59 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF61 ref_61 ref_60 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF62 ref_62 ref_61 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF63 ref_63 ref_62 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF64 ref_64 ref_63 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF65 ref_65 ref_64 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF66 ref_66 ref_65 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF67 ref_67 ref_66 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF68 ref_68 ref_67 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF69 ref_69 ref_68 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF70 ref_70 ref_69 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF71 ref_71 ref_70 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF72 ref_72 ref_71 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF73 ref_73 ref_72 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF74 ref_74 ref_73 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF75 ref_75 ref_74 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF76 ref_76 ref_75 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF77 ref_77 ref_76 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF78 ref_78 ref_77 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF79 ref_79 ref_78 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRREF80 vss ref_79 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS1 ref_zero_1 ref_top vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS2 ref_zero_2 ref_zero_1 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS3 ref_zero_3 ref_zero_2 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS4 ref_zero_4 ref_zero_3 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS5 ref_zero_5 ref_zero_4 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS6 ref_zero_6 ref_zero_5 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS7 ref_zero_7 ref_zero_6 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS8 ref_zero_8 ref_zero_7 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS9 ref_zero_9 ref_zero_8 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZS10 ref_comp ref_zero_9 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XCCS1 ref_comp servo_out sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMND mirror_gate mirror_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPDMIRROR mirror_gate en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMSINK ladder_tap mirror_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMATAIL amp_tail mirror_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMBLEED vwl mirror_gate vss vss sky130_fd_pr__nfet_01v8 L=4 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XRLAD1 ladder_1 vdd vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD2 ladder_2 ladder_1 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD3 ladder_3 ladder_2 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD4 ladder_4 ladder_3 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD5 ladder_5 ladder_4 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD6 ladder_6 ladder_5 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD7 ladder_7 ladder_6 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD8 ladder_8 ladder_7 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD9 ladder_9 ladder_8 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD10 ladder_10 ladder_9 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD11 ladder_11 ladder_10 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD12 ladder_12 ladder_11 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD13 ladder_13 ladder_12 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD14 ladder_14 ladder_13 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD15 ladder_15 ladder_14 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD16 ladder_16 ladder_15 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD17 ladder_17 ladder_16 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD18 ladder_18 ladder_17 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD19 ladder_19 ladder_18 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD20 ladder_20 ladder_19 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD21 ladder_21 ladder_20 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD22 ladder_22 ladder_21 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD23 ladder_23 ladder_22 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD24 ladder_24 ladder_23 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD25 ladder_25 ladder_24 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XMSW4 ladder_25 code_b4 ladder_9 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XRLAD26 ladder_26 ladder_25 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD27 ladder_27 ladder_26 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD28 ladder_28 ladder_27 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD29 ladder_29 ladder_28 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD30 ladder_30 ladder_29 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD31 ladder_31 ladder_30 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD32 ladder_32 ladder_31 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD33 ladder_33 ladder_32 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XMSW3 ladder_33 code_b3 ladder_25 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1 m=1
XRLAD34 ladder_34 ladder_33 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD35 ladder_35 ladder_34 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD36 ladder_36 ladder_35 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD37 ladder_37 ladder_36 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XMSW2 ladder_37 code_b2 ladder_33 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1 m=1
XRLAD38 ladder_38 ladder_37 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRLAD39 ladder_39 ladder_38 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XMSW1 ladder_39 code_b1 ladder_37 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1 m=1
XRLAD40 ladder_tap ladder_39 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XMSW0 ladder_tap code_b0 ladder_39 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0
+ sa=0 sb=0 sd=0 mult=1 m=1
XMCP0 code_b0 code0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCN0 code_b0 code0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCP1 code_b1 code1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCN1 code_b1 code1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCP2 code_b2 code2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCN2 code_b2 code2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCP3 code_b3 code3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCN3 code_b3 code3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCP4 code_b4 code4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMCN4 code_b4 code4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMAFB amp_mirror vwl amp_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMAIN pass_gate ladder_tap amp_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XMALD amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMALO pass_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPUPASS pass_gate en vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMHEAD pass_source en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0
+ sd=0 mult=1 m=1
XMPASS vwl pass_gate pass_source vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0
+ sb=0 sd=0 mult=1 m=1
XRZ1 zero_1 vwl vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZ2 zero_2 zero_1 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XRZ3 miller zero_2 vss sky130_fd_pr__res_high_po W=1 L=20 mult=1 m=1
XCC1 miller pass_gate sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XMPDOUT vwl en_b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0
+ mult=1 m=1
XCRES1 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES2 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES3 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES4 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES5 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES6 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XCRES7 vwl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
