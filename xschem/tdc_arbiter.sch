v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=a}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=b}
C {opin.sym} -400 -540 0 0 {name=p2 lab=q}
C {opin.sym} -400 -510 0 0 {name=p3 lab=qb}
C {opin.sym} -400 -480 0 0 {name=p4 lab=hold_a}
C {opin.sym} -400 -450 0 0 {name=p5 lab=hold_b}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input 2.0/0.13: fast pull once its edge arrives} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2
l=0.13u
w=2.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input 2.0/0.13: fast pull once its edge arrives} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 860 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch nmos 1.0: weaker than the pmos, so a tie rests high} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l19 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 1280 30 0 0 {name=l21 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {latch nmos 1.0: weaker than the pmos, so a tie rests high} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 0 {name=l25 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1700 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {latch pmos 1.5: fast regeneration, holds the loser high} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 2120 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {latch pmos 1.5: fast regeneration, holds the loser high} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MR1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l37 sig_type=std_logic lab=r1}
C {lab_pin.sym} -20 260 0 0 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: only with a and b both low} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MR2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 290 0 0 {name=l43 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 400 260 0 0 {name=l44 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 230 0 0 {name=l45 sig_type=std_logic lab=r1}
C {lab_pin.sym} 440 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: only with a and b both low} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MR3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 290 0 0 {name=l49 sig_type=std_logic lab=r2}
C {lab_pin.sym} 820 260 0 0 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 860 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: mirror of the a side} 880 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MR4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 290 0 0 {name=l55 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1240 260 0 0 {name=l56 sig_type=std_logic lab=a}
C {lab_pin.sym} 1280 230 0 0 {name=l57 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1280 260 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: mirror of the a side} 1300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPQ1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 290 0 0 {name=l61 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 260 0 0 {name=l62 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 1700 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {latch nand 0.5: light load on the sense node} 1720 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPQ2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 290 0 0 {name=l67 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 260 0 0 {name=l68 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 230 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {latch nand 0.5: light load on the sense node} 2140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNQ1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 520 0 0 {name=l74 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 20 550 0 0 {name=l75 sig_type=std_logic lab=sq}
C {lab_pin.sym} 20 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {latch nand 0.6: two in series} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNQ2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 490 0 0 {name=l79 sig_type=std_logic lab=sq}
C {lab_pin.sym} 400 520 0 0 {name=l80 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 550 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l82 sig_type=std_logic lab=vss}
T {latch nand 0.6: two in series} 460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MPQB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 550 0 0 {name=l85 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 520 0 0 {name=l86 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 860 490 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {latch nand 0.5: light load on the sense node} 880 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MPQB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 550 0 0 {name=l91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 520 0 0 {name=l92 sig_type=std_logic lab=q}
C {lab_pin.sym} 1280 490 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {latch nand 0.5: light load on the sense node} 1300 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNQB1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 490 0 0 {name=l97 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1660 520 0 0 {name=l98 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1700 550 0 0 {name=l99 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 1700 520 0 0 {name=l100 sig_type=std_logic lab=vss}
T {latch nand 0.6: two in series} 1720 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNQB2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 0 {name=l103 sig_type=std_logic lab=sqb}
C {lab_pin.sym} 2080 520 0 0 {name=l104 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 550 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l106 sig_type=std_logic lab=vss}
T {latch nand 0.6: two in series} 2140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MFA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l109 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} -20 780 0 0 {name=l110 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 20 810 0 0 {name=l111 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 20 780 0 0 {name=l112 sig_type=std_logic lab=vss}
T {filter 0.6: releases a only once b has clearly won} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MWA
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 810 0 0 {name=l115 sig_type=std_logic lab=hold_a}
C {lab_pin.sym} 400 780 0 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 750 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {weak pull-up 0.15/1.0: re-arms hold_a} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MFB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 750 0 0 {name=l121 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 820 780 0 0 {name=l122 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 860 810 0 0 {name=l123 sig_type=std_logic lab=sense_a}
C {lab_pin.sym} 860 780 0 0 {name=l124 sig_type=std_logic lab=vss}
T {filter 0.6: releases b only once a has clearly won} 880 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MWB
l=1.0u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 810 0 0 {name=l127 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1240 780 0 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 750 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 780 0 0 {name=l130 sig_type=std_logic lab=vdd}
T {weak pull-up 0.15/1.0: re-arms hold_b} 1300 720 0 0 0.2 0.2 {}
