v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p0 lab=ib_ring0}
C {devices/opin.sym} -400 30 0 0 {name=p1 lab=ib_ring1}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=ib_ring2}
C {devices/opin.sym} -400 90 0 0 {name=p3 lab=ib_ring3}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ib_divbuf0}
C {devices/opin.sym} -400 150 0 0 {name=p5 lab=ib_divbuf1}
C {devices/opin.sym} -400 180 0 0 {name=p6 lab=ib_divbuf2}
C {devices/opin.sym} -400 210 0 0 {name=p7 lab=ib_divbuf3}
C {devices/opin.sym} -400 240 0 0 {name=p8 lab=ib_div2}
C {devices/opin.sym} -400 270 0 0 {name=p9 lab=ib_c2c}
C {devices/opin.sym} -400 300 0 0 {name=p10 lab=ib_phase0}
C {devices/opin.sym} -400 330 0 0 {name=p11 lab=ib_phase1}
C {devices/opin.sym} -400 360 0 0 {name=p12 lab=ib_phase2}
C {devices/opin.sym} -400 390 0 0 {name=p13 lab=ib_phase3}
C {devices/opin.sym} -400 420 0 0 {name=p14 lab=ib_phase4}
C {devices/opin.sym} -400 450 0 0 {name=p15 lab=ib_phase5}
C {devices/opin.sym} -400 480 0 0 {name=p16 lab=ib_phase6}
C {devices/opin.sym} -400 510 0 0 {name=p17 lab=ib_phase7}
C {devices/iopin.sym} -400 540 0 0 {name=p18 lab=vcc}
C {devices/iopin.sym} -400 570 0 0 {name=p19 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l0 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vcc}
T {one output unit: 100 uA into Q1} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=MP2
w=40u
l=0.45u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 0 0 {name=l4 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vcc}
T {two units: 200 uA doubles the gm that settles pg} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {unit emitter} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=Q2[7:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l12 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=vss}
T {8 x unit at twice the current: dVBE = VT ln 4} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R1
w=4e-6
l=1.68e-6
body=vss
model=rppd
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l16 sig_type=std_logic lab=qe}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l17 sig_type=std_logic lab=qt}
T {rppd sets the current} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 0 0 0 {name=R2
w=2e-6
l=17.1e-6
body=vss
model=rsil
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l18 sig_type=std_logic lab=qt}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vss}
T {rsil in series cancels the PTAT slope} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 240 0 0 {name=R3
w=0.5e-6
l=26e-6
body=vss
model=rhigh
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 210 0 0 {name=l20 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 0 270 0 0 {name=l21 sig_type=std_logic lab=kick}
T {77 kohm pull-up: 19 uA while running} -60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=MK
w=20u
l=0.45u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 210 0 0 {name=l22 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 240 240 0 1 {name=l23 sig_type=std_logic lab=qa}
C {devices/lab_pin.sym} 280 270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l25 sig_type=std_logic lab=vss}
T {gate on qa, 20u: releases kick once the core runs and holds it low at slow, 125 C} 200 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=MN1
w=4.5u
l=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 210 0 0 {name=l26 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 500 240 0 1 {name=l27 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 540 270 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l29 sig_type=std_logic lab=vss}
T {pulls pg down, wider overshoots at fast} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=MRING0
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 270 0 0 {name=l30 sig_type=std_logic lab=ib_ring0}
C {devices/lab_pin.sym} 760 240 0 1 {name=l31 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 800 210 0 0 {name=l32 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 800 240 0 0 {name=l33 sig_type=std_logic lab=vcc}
T {18 outputs: small gates on pg, saturated down to 0.95 V} 720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 240 0 0 {name=MRING1
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l34 sig_type=std_logic lab=ib_ring1}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l35 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l36 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=MRING2
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l38 sig_type=std_logic lab=ib_ring2}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l39 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l41 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=MRING3
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 510 0 0 {name=l42 sig_type=std_logic lab=ib_ring3}
C {devices/lab_pin.sym} -20 480 0 1 {name=l43 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 450 0 0 {name=l44 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 480 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 480 0 0 {name=MDIVBUF0
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 510 0 0 {name=l46 sig_type=std_logic lab=ib_divbuf0}
C {devices/lab_pin.sym} 240 480 0 1 {name=l47 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 450 0 0 {name=l48 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 480 0 0 {name=l49 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 480 0 0 {name=MDIVBUF1
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 510 0 0 {name=l50 sig_type=std_logic lab=ib_divbuf1}
C {devices/lab_pin.sym} 500 480 0 1 {name=l51 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 450 0 0 {name=l52 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 540 480 0 0 {name=l53 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 480 0 0 {name=MDIVBUF2
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 510 0 0 {name=l54 sig_type=std_logic lab=ib_divbuf2}
C {devices/lab_pin.sym} 760 480 0 1 {name=l55 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 800 450 0 0 {name=l56 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 800 480 0 0 {name=l57 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=MDIVBUF3
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l58 sig_type=std_logic lab=ib_divbuf3}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l59 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l60 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 480 0 0 {name=MDIV2
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l62 sig_type=std_logic lab=ib_div2}
C {devices/lab_pin.sym} 1280 480 0 1 {name=l63 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l64 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l65 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=MC2C
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 750 0 0 {name=l66 sig_type=std_logic lab=ib_c2c}
C {devices/lab_pin.sym} -20 720 0 1 {name=l67 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 690 0 0 {name=l68 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 720 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 720 0 0 {name=MPHASE0
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 750 0 0 {name=l70 sig_type=std_logic lab=ib_phase0}
C {devices/lab_pin.sym} 240 720 0 1 {name=l71 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 690 0 0 {name=l72 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 720 0 0 {name=l73 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 0 {name=MPHASE1
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 750 0 0 {name=l74 sig_type=std_logic lab=ib_phase1}
C {devices/lab_pin.sym} 500 720 0 1 {name=l75 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 690 0 0 {name=l76 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 540 720 0 0 {name=l77 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 720 0 0 {name=MPHASE2
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 750 0 0 {name=l78 sig_type=std_logic lab=ib_phase2}
C {devices/lab_pin.sym} 760 720 0 1 {name=l79 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 800 690 0 0 {name=l80 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 800 720 0 0 {name=l81 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=MPHASE3
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l82 sig_type=std_logic lab=ib_phase3}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l83 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l84 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l85 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 720 0 0 {name=MPHASE4
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l86 sig_type=std_logic lab=ib_phase4}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l87 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l88 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l89 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPHASE5
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 990 0 0 {name=l90 sig_type=std_logic lab=ib_phase5}
C {devices/lab_pin.sym} -20 960 0 1 {name=l91 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 930 0 0 {name=l92 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 20 960 0 0 {name=l93 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 960 0 0 {name=MPHASE6
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 990 0 0 {name=l94 sig_type=std_logic lab=ib_phase6}
C {devices/lab_pin.sym} 240 960 0 1 {name=l95 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 930 0 0 {name=l96 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 280 960 0 0 {name=l97 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=MPHASE7
w=20u
l=0.45u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 990 0 0 {name=l98 sig_type=std_logic lab=ib_phase7}
C {devices/lab_pin.sym} 500 960 0 1 {name=l99 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 540 930 0 0 {name=l100 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 540 960 0 0 {name=l101 sig_type=std_logic lab=vcc}
T {WIRES} 0 1210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 1330 0 0 {name=CWPG
model=cparasitic
C=50f
spiceprefix=X
}
C {lab_pin.sym} 0 1300 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 0 1360 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1330 0 0 {name=CWQA
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 200 1300 0 0 {name=l104 sig_type=std_logic lab=qa}
C {lab_pin.sym} 200 1360 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1330 0 0 {name=CWQE
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 400 1300 0 0 {name=l106 sig_type=std_logic lab=qe}
C {lab_pin.sym} 400 1360 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1330 0 0 {name=CWQT
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 600 1300 0 0 {name=l108 sig_type=std_logic lab=qt}
C {lab_pin.sym} 600 1360 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1330 0 0 {name=CWK
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 800 1300 0 0 {name=l110 sig_type=std_logic lab=kick}
C {lab_pin.sym} 800 1360 0 0 {name=l111 sig_type=std_logic lab=vss}
