v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=in_p}
C {devices/ipin.sym} -400 30 0 0 {name=p1 lab=in_n}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=phase}
C {devices/ipin.sym} -400 90 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vcc}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=col_p}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {4 x npn13G2 a side: HBT mismatch} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QN[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l4 sig_type=std_logic lab=col_n}
C {devices/lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RP
w=2e-6
l=13.8e-6
body=vss
model=rppd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l8 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 520 30 0 0 {name=l9 sig_type=std_logic lab=col_p}
T {1.8 kohm rppd: 0.45 V swing} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RN
w=2e-6
l=13.8e-6
body=vss
model=rppd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l10 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 780 30 0 0 {name=l11 sig_type=std_logic lab=col_n}
T {same load keeps the pair balanced} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MB
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l12 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l13 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {sinks 100 uA from bias} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MT
w=5u
l=0.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l19 sig_type=std_logic lab=vss}
T {2.5 x MB: 250 uA tail} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CC
w=7e-6
l=7e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 0 210 0 0 {name=l20 sig_type=std_logic lab=col_n}
C {devices/lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=ac}
T {AC coupling keeps VCC levels off lv gates} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 260 240 0 0 {name=RB
w=0.5e-6
l=37e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 210 0 0 {name=l22 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 260 270 0 0 {name=l23 sig_type=std_logic lab=ac}
T {self-bias: MA gate at its drain level} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 240 0 0 {name=MA
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 210 0 0 {name=l24 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 500 240 0 1 {name=l25 sig_type=std_logic lab=ac}
C {devices/lab_pin.sym} 540 270 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l27 sig_type=std_logic lab=vss}
T {x1 sits at 0.62 to 0.72 V} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 240 0 0 {name=MAP
w=8u
l=0.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 270 0 0 {name=l28 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 760 240 0 1 {name=l29 sig_type=std_logic lab=acp}
C {devices/lab_pin.sym} 800 210 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 240 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {copy of MPB: current not set by VDD - Vtn - |Vtp|} 720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 240 0 0 {name=CCP
w=7e-6
l=7e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l32 sig_type=std_logic lab=col_n}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l33 sig_type=std_logic lab=acp}
T {drives MAP in phase with MA} 980 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 240 0 0 {name=RBP
w=0.5e-6
l=37e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l35 sig_type=std_logic lab=acp}
T {MAP gate at vbp on average} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 480 0 0 {name=RPB
w=2e-6
l=17e-6
body=vss
model=rppd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 450 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 0 510 0 0 {name=l37 sig_type=std_logic lab=vss}
T {2.2 kohm: 230 uA at typ, 170 uA slow and cold} -60 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 480 0 0 {name=MPB
w=8u
l=0.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 510 0 0 {name=l38 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 240 480 0 1 {name=l39 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 450 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 480 0 0 {name=l41 sig_type=std_logic lab=vdd}
T {as MAP: a resistor, not ib, sets the current} 200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CC2
w=6e-6
l=6e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 520 450 0 0 {name=l42 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 520 510 0 0 {name=l43 sig_type=std_logic lab=ac2}
T {blocks x1's level from MN2} 460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 480 0 0 {name=RB2
w=0.5e-6
l=37e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 780 450 0 0 {name=l44 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 780 510 0 0 {name=l45 sig_type=std_logic lab=ac2}
T {self-bias: MN2 gate at x2's level} 720 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 480 0 0 {name=CC2P
w=6e-6
l=6e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l46 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1040 510 0 0 {name=l47 sig_type=std_logic lab=ac2p}
T {drives MP2 in phase with MN2} 980 530 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 480 0 0 {name=RBP2
w=0.5e-6
l=37e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 510 0 0 {name=l49 sig_type=std_logic lab=ac2p}
T {MP2 gate at vbp on average} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 720 0 0 {name=MN2
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 690 0 0 {name=l50 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -20 720 0 1 {name=l51 sig_type=std_logic lab=ac2}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l53 sig_type=std_logic lab=vss}
T {as MA} -60 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MP2
w=8u
l=0.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 750 0 0 {name=l54 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 240 720 0 1 {name=l55 sig_type=std_logic lab=ac2p}
C {devices/lab_pin.sym} 280 690 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 720 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {as MAP} 200 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 720 0 0 {name=CC3
w=9e-6
l=9e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {devices/lab_pin.sym} 520 690 0 0 {name=l58 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 520 750 0 0 {name=l59 sig_type=std_logic lab=ac3}
T {large against MN3 and MP3: little loss} 460 770 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 780 720 0 0 {name=RB3
w=0.5e-6
l=37e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 780 690 0 0 {name=l60 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 780 750 0 0 {name=l61 sig_type=std_logic lab=ac3}
T {self-bias centres ac3 on the trip point} 720 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 720 0 0 {name=MN3
w=6u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l62 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l63 sig_type=std_logic lab=ac3}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l65 sig_type=std_logic lab=vss}
T {fan-out of two toward the driver} 980 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 720 0 0 {name=MP3
w=15u
l=0.13u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l66 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l67 sig_type=std_logic lab=ac3}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {2.5 x NMOS width: even edges, 3 um fingers} 1240 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MN4
w=12u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 930 0 0 {name=l70 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} -20 960 0 1 {name=l71 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 20 990 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l73 sig_type=std_logic lab=vss}
T {drives 190 fF of wire and samplers} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 960 0 0 {name=MP4
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 990 0 0 {name=l74 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 240 960 0 1 {name=l75 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 280 930 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 960 0 0 {name=l77 sig_type=std_logic lab=vdd}
T {WIRES} 0 1210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1330 0 0 {name=CWCP
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 0 1300 0 0 {name=l78 sig_type=std_logic lab=col_p}
C {lab_pin.sym} 0 1360 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1330 0 0 {name=CWCN
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 200 1300 0 0 {name=l80 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 200 1360 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1330 0 0 {name=CWT
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 400 1300 0 0 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 1360 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1330 0 0 {name=CWIB
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 600 1300 0 0 {name=l84 sig_type=std_logic lab=ib}
C {lab_pin.sym} 600 1360 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1330 0 0 {name=CWAC
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 800 1300 0 0 {name=l86 sig_type=std_logic lab=ac}
C {lab_pin.sym} 800 1360 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1330 0 0 {name=CWACP
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 1000 1300 0 0 {name=l88 sig_type=std_logic lab=acp}
C {lab_pin.sym} 1000 1360 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1330 0 0 {name=CWX1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1200 1300 0 0 {name=l90 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1200 1360 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1330 0 0 {name=CWVBP
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 1400 1300 0 0 {name=l92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1400 1360 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1570 0 0 {name=CWAC2
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 0 1540 0 0 {name=l94 sig_type=std_logic lab=ac2}
C {lab_pin.sym} 0 1600 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1570 0 0 {name=CWAC2P
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 200 1540 0 0 {name=l96 sig_type=std_logic lab=ac2p}
C {lab_pin.sym} 200 1600 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1570 0 0 {name=CWX2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 400 1540 0 0 {name=l98 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 1600 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1570 0 0 {name=CWAC3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 600 1540 0 0 {name=l100 sig_type=std_logic lab=ac3}
C {lab_pin.sym} 600 1600 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1570 0 0 {name=CWX3
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 800 1540 0 0 {name=l102 sig_type=std_logic lab=x3}
C {lab_pin.sym} 800 1600 0 0 {name=l103 sig_type=std_logic lab=vss}
