v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=ref}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=div}
C {opin.sym} -400 -540 0 0 {name=p2 lab=code[7:0]}
C {iopin.sym} -400 -510 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {tdc_arbiter.sym} 0 0 0 0 {name=XA0}
C {lab_pin.sym} -100 -30.0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} -100 -10.0 0 0 {name=l2 sig_type=std_logic lab=div}
C {lab_pin.sym} -100 10.0 0 0 {name=l3 sig_type=std_logic lab=r1}
C {lab_pin.sym} -100 30.0 0 0 {name=l4 sig_type=std_logic lab=rl3}
C {lab_pin.sym} 100 -30.0 0 0 {name=l5 sig_type=std_logic lab=code[7]}
C {lab_pin.sym} 100 -10.0 0 0 {name=l6 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 100 10.0 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 30.0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sign compare, re-armed by a pulse after ref has fallen through stage 1} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNrP1
l=0.9u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l11 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 400 0 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {pipe L 0.9: a near tie at the sign compare settles first} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPrP1
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 30 0 0 {name=l17 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=ref}
C {lab_pin.sym} 860 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {pipe L 0.9: a near tie at the sign compare settles first} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNrB1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l23 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 1240 0 0 0 {name=l24 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1280 30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l26 sig_type=std_logic lab=vss}
T {L 0.45: sets the coarse step, about 200 ps at typ} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPrB1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 0 {name=l29 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 1660 0 0 0 {name=l30 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1700 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {L 0.45: sets the coarse step, about 200 ps at typ} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNrC1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -30 0 0 {name=l35 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 2080 0 0 0 {name=l36 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 2120 30 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l38 sig_type=std_logic lab=vss}
T {L 0.45: sets the coarse step, about 200 ps at typ} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPrC1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l41 sig_type=std_logic lab=rl1}
C {lab_pin.sym} -20 260 0 0 {name=l42 sig_type=std_logic lab=rm1}
C {lab_pin.sym} 20 230 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {L 0.45: sets the coarse step, about 200 ps at typ} 40 200 0 0 0.2 0.2 {}
C {tdc_select.sym} 420 260 0 0 {name=XrG1}
C {lab_pin.sym} 320 240.0 0 0 {name=l47 sig_type=std_logic lab=rl1}
C {lab_pin.sym} 320 260.0 0 0 {name=l48 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 320 280.0 0 0 {name=l49 sig_type=std_logic lab=code[7]}
C {lab_pin.sym} 520 240.0 0 0 {name=l50 sig_type=std_logic lab=r1}
C {lab_pin.sym} 520 260.0 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 280.0 0 0 {name=l52 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=MNdP1
l=0.9u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 230 0 0 {name=l55 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 820 260 0 0 {name=l56 sig_type=std_logic lab=div}
C {lab_pin.sym} 860 290 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l58 sig_type=std_logic lab=vss}
T {pipe L 0.9: a near tie at the sign compare settles first} 880 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPdP1
l=0.9u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 290 0 0 {name=l61 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1240 260 0 0 {name=l62 sig_type=std_logic lab=div}
C {lab_pin.sym} 1280 230 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {pipe L 0.9: a near tie at the sign compare settles first} 1300 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNdB1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 230 0 0 {name=l67 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 1660 260 0 0 {name=l68 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 1700 290 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l70 sig_type=std_logic lab=vss}
T {L 0.45: sets the coarse step, about 200 ps at typ} 1720 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPdB1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 290 0 0 {name=l73 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 2080 260 0 0 {name=l74 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 2120 230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {L 0.45: sets the coarse step, about 200 ps at typ} 2140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNdC1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l79 sig_type=std_logic lab=dl1}
C {lab_pin.sym} -20 520 0 0 {name=l80 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 20 550 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l82 sig_type=std_logic lab=vss}
T {L 0.45: sets the coarse step, about 200 ps at typ} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MPdC1
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 550 0 0 {name=l85 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 400 520 0 0 {name=l86 sig_type=std_logic lab=dm1}
C {lab_pin.sym} 440 490 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 520 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {L 0.45: sets the coarse step, about 200 ps at typ} 460 460 0 0 0.2 0.2 {}
C {tdc_select.sym} 840 520 0 0 {name=XdG1}
C {lab_pin.sym} 740 500.0 0 0 {name=l91 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 740 520.0 0 0 {name=l92 sig_type=std_logic lab=dp1}
C {lab_pin.sym} 740 540.0 0 0 {name=l93 sig_type=std_logic lab=qb0}
C {lab_pin.sym} 940 500.0 0 0 {name=l94 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 520.0 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 540.0 0 0 {name=l96 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} 780 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=MD1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 550 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 520 0 0 {name=l100 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1280 490 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {dummy 0.8: matches the two reset gates of the sign compare on the r side} 1300 460 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 1680 520 0 0 {name=XA1}
C {lab_pin.sym} 1580 490.0 0 0 {name=l105 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1580 510.0 0 0 {name=l106 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 530.0 0 0 {name=l107 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1580 550.0 0 0 {name=l108 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1780 490.0 0 0 {name=l109 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 1780 510.0 0 0 {name=l110 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 1780 530.0 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 550.0 0 0 {name=l112 sig_type=std_logic lab=vss}
T {compare 1} 1620 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNrP2
l=0.55u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 490 0 0 {name=l115 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 2080 520 0 0 {name=l116 sig_type=std_logic lab=r1}
C {lab_pin.sym} 2120 550 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l118 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 2140 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPrP2
l=0.55u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l121 sig_type=std_logic lab=rp2}
C {lab_pin.sym} -20 780 0 0 {name=l122 sig_type=std_logic lab=r1}
C {lab_pin.sym} 20 750 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l124 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 40 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MNrB2
l=0.27u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 750 0 0 {name=l127 sig_type=std_logic lab=rm2}
C {lab_pin.sym} 400 780 0 0 {name=l128 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 440 810 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l130 sig_type=std_logic lab=vss}
T {L 0.27: sets the coarse step, about 105 ps at typ} 460 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MPrB2
l=0.27u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 810 0 0 {name=l133 sig_type=std_logic lab=rm2}
C {lab_pin.sym} 820 780 0 0 {name=l134 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 860 750 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l136 sig_type=std_logic lab=vdd}
T {L 0.27: sets the coarse step, about 105 ps at typ} 880 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MNrC2
l=0.27u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 750 0 0 {name=l139 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 1240 780 0 0 {name=l140 sig_type=std_logic lab=rm2}
C {lab_pin.sym} 1280 810 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 780 0 0 {name=l142 sig_type=std_logic lab=vss}
T {L 0.27: sets the coarse step, about 105 ps at typ} 1300 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MPrC2
l=0.27u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 810 0 0 {name=l145 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 1660 780 0 0 {name=l146 sig_type=std_logic lab=rm2}
C {lab_pin.sym} 1700 750 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {L 0.27: sets the coarse step, about 105 ps at typ} 1720 720 0 0 0.2 0.2 {}
C {tdc_select.sym} 2100 780 0 0 {name=XrG2}
C {lab_pin.sym} 2000 760.0 0 0 {name=l151 sig_type=std_logic lab=rl2}
C {lab_pin.sym} 2000 780.0 0 0 {name=l152 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 2000 800.0 0 0 {name=l153 sig_type=std_logic lab=code[6]}
C {lab_pin.sym} 2200 760.0 0 0 {name=l154 sig_type=std_logic lab=r2}
C {lab_pin.sym} 2200 780.0 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 800.0 0 0 {name=l156 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} 2040 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MNdP2
l=0.55u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1010 0 0 {name=l159 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -20 1040 0 0 {name=l160 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1070 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l162 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 40 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPdP2
l=0.55u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1070 0 0 {name=l165 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 400 1040 0 0 {name=l166 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 1010 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l168 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MNdB2
l=0.27u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1010 0 0 {name=l171 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 820 1040 0 0 {name=l172 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 860 1070 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l174 sig_type=std_logic lab=vss}
T {L 0.27: sets the coarse step, about 105 ps at typ} 880 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MPdB2
l=0.27u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1070 0 0 {name=l177 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 1240 1040 0 0 {name=l178 sig_type=std_logic lab=dp2}
C {lab_pin.sym} 1280 1010 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l180 sig_type=std_logic lab=vdd}
T {L 0.27: sets the coarse step, about 105 ps at typ} 1300 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=MNdC2
l=0.27u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1010 0 0 {name=l183 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1660 1040 0 0 {name=l184 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 1700 1070 0 0 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1040 0 0 {name=l186 sig_type=std_logic lab=vss}
T {L 0.27: sets the coarse step, about 105 ps at typ} 1720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPdC2
l=0.27u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1070 0 0 {name=l189 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 2080 1040 0 0 {name=l190 sig_type=std_logic lab=dm2}
C {lab_pin.sym} 2120 1010 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1040 0 0 {name=l192 sig_type=std_logic lab=vdd}
T {L 0.27: sets the coarse step, about 105 ps at typ} 2140 980 0 0 0.2 0.2 {}
C {tdc_select.sym} 0 1300 0 0 {name=XdG2}
C {lab_pin.sym} -100 1280.0 0 0 {name=l195 sig_type=std_logic lab=dl2}
C {lab_pin.sym} -100 1300.0 0 0 {name=l196 sig_type=std_logic lab=dp2}
C {lab_pin.sym} -100 1320.0 0 0 {name=l197 sig_type=std_logic lab=qb1}
C {lab_pin.sym} 100 1280.0 0 0 {name=l198 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 1300.0 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 1320.0 0 0 {name=l200 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} -60 1220 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 420 1300 0 0 {name=XA2}
C {lab_pin.sym} 320 1270.0 0 0 {name=l203 sig_type=std_logic lab=r2}
C {lab_pin.sym} 320 1290.0 0 0 {name=l204 sig_type=std_logic lab=d2}
C {lab_pin.sym} 320 1310.0 0 0 {name=l205 sig_type=std_logic lab=r2}
C {lab_pin.sym} 320 1330.0 0 0 {name=l206 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 1270.0 0 0 {name=l207 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 520 1290.0 0 0 {name=l208 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 520 1310.0 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1330.0 0 0 {name=l210 sig_type=std_logic lab=vss}
T {compare 2} 360 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MNrP3
l=0.55u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 1270 0 0 {name=l213 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 820 1300 0 0 {name=l214 sig_type=std_logic lab=r2}
C {lab_pin.sym} 860 1330 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1300 0 0 {name=l216 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MPrP3
l=0.55u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1330 0 0 {name=l219 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1240 1300 0 0 {name=l220 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1280 1270 0 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1300 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNrB3
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1270 0 0 {name=l225 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 1660 1300 0 0 {name=l226 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1700 1330 0 0 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 1300 0 0 {name=l228 sig_type=std_logic lab=vss}
T {L 0.25: sets the coarse step, about 55 ps at typ} 1720 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MPrB3
l=0.25u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1330 0 0 {name=l231 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 2080 1300 0 0 {name=l232 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 2120 1270 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1300 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {L 0.25: sets the coarse step, about 55 ps at typ} 2140 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNrC3
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l237 sig_type=std_logic lab=rl3}
C {lab_pin.sym} -20 1560 0 0 {name=l238 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 20 1590 0 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l240 sig_type=std_logic lab=vss}
T {L 0.25: sets the coarse step, about 55 ps at typ} 40 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MPrC3
l=0.25u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 1590 0 0 {name=l243 sig_type=std_logic lab=rl3}
C {lab_pin.sym} 400 1560 0 0 {name=l244 sig_type=std_logic lab=rm3}
C {lab_pin.sym} 440 1530 0 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1560 0 0 {name=l246 sig_type=std_logic lab=vdd}
T {L 0.25: sets the coarse step, about 55 ps at typ} 460 1500 0 0 0.2 0.2 {}
C {tdc_select.sym} 840 1560 0 0 {name=XrG3}
C {lab_pin.sym} 740 1540.0 0 0 {name=l249 sig_type=std_logic lab=rl3}
C {lab_pin.sym} 740 1560.0 0 0 {name=l250 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 740 1580.0 0 0 {name=l251 sig_type=std_logic lab=code[5]}
C {lab_pin.sym} 940 1540.0 0 0 {name=l252 sig_type=std_logic lab=r3}
C {lab_pin.sym} 940 1560.0 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1580.0 0 0 {name=l254 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} 780 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MNdP3
l=0.55u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 1530 0 0 {name=l257 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 1240 1560 0 0 {name=l258 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1280 1590 0 0 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1560 0 0 {name=l260 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 1300 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPdP3
l=0.55u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1590 0 0 {name=l263 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 1660 1560 0 0 {name=l264 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1700 1530 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1560 0 0 {name=l266 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1720 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=MNdB3
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1530 0 0 {name=l269 sig_type=std_logic lab=dm3}
C {lab_pin.sym} 2080 1560 0 0 {name=l270 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 2120 1590 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1560 0 0 {name=l272 sig_type=std_logic lab=vss}
T {L 0.25: sets the coarse step, about 55 ps at typ} 2140 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPdB3
l=0.25u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1850 0 0 {name=l275 sig_type=std_logic lab=dm3}
C {lab_pin.sym} -20 1820 0 0 {name=l276 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 20 1790 0 0 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l278 sig_type=std_logic lab=vdd}
T {L 0.25: sets the coarse step, about 55 ps at typ} 40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MNdC3
l=0.25u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 1790 0 0 {name=l281 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 400 1820 0 0 {name=l282 sig_type=std_logic lab=dm3}
C {lab_pin.sym} 440 1850 0 0 {name=l283 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 1820 0 0 {name=l284 sig_type=std_logic lab=vss}
T {L 0.25: sets the coarse step, about 55 ps at typ} 460 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MPdC3
l=0.25u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 1850 0 0 {name=l287 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 820 1820 0 0 {name=l288 sig_type=std_logic lab=dm3}
C {lab_pin.sym} 860 1790 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1820 0 0 {name=l290 sig_type=std_logic lab=vdd}
T {L 0.25: sets the coarse step, about 55 ps at typ} 880 1760 0 0 0.2 0.2 {}
C {tdc_select.sym} 1260 1820 0 0 {name=XdG3}
C {lab_pin.sym} 1160 1800.0 0 0 {name=l293 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1160 1820.0 0 0 {name=l294 sig_type=std_logic lab=dp3}
C {lab_pin.sym} 1160 1840.0 0 0 {name=l295 sig_type=std_logic lab=qb2}
C {lab_pin.sym} 1360 1800.0 0 0 {name=l296 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1360 1820.0 0 0 {name=l297 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1360 1840.0 0 0 {name=l298 sig_type=std_logic lab=vss}
T {first of delayed and released direct edge} 1200 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=MD3
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 1850 0 0 {name=l301 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1820 0 0 {name=l302 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1700 1790 0 0 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1820 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {dummy 0.8: matches the two reset gates of the sign compare on the r side} 1720 1760 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 2100 1820 0 0 {name=XA3}
C {lab_pin.sym} 2000 1790.0 0 0 {name=l307 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2000 1810.0 0 0 {name=l308 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2000 1830.0 0 0 {name=l309 sig_type=std_logic lab=r3}
C {lab_pin.sym} 2000 1850.0 0 0 {name=l310 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2200 1790.0 0 0 {name=l311 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 2200 1810.0 0 0 {name=l312 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 2200 1830.0 0 0 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 1850.0 0 0 {name=l314 sig_type=std_logic lab=vss}
T {compare 3} 2040 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MNrP4
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 0 {name=l317 sig_type=std_logic lab=rp4}
C {lab_pin.sym} -20 2080 0 0 {name=l318 sig_type=std_logic lab=r3}
C {lab_pin.sym} 20 2110 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l320 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MPrP4
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2110 0 0 {name=l323 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 400 2080 0 0 {name=l324 sig_type=std_logic lab=r3}
C {lab_pin.sym} 440 2050 0 0 {name=l325 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2080 0 0 {name=l326 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=MNrF4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2050 0 0 {name=l329 sig_type=std_logic lab=r4}
C {lab_pin.sym} 820 2080 0 0 {name=l330 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 860 2110 0 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2080 0 0 {name=l332 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 880 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=MPrF4
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2110 0 0 {name=l335 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1240 2080 0 0 {name=l336 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 1280 2050 0 0 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2080 0 0 {name=l338 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 1300 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MSr4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2050 0 0 {name=l341 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1660 2080 0 0 {name=l342 sig_type=std_logic lab=code[4]}
C {lab_pin.sym} 1700 2110 0 0 {name=l343 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 1700 2080 0 0 {name=l344 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 1720 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2080 0 0 {name=MCr4
l=0.6u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2110 0 0 {name=l347 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2080 0 0 {name=l348 sig_type=std_logic lab=rv4}
C {lab_pin.sym} 2120 2050 0 0 {name=l349 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2080 0 0 {name=l350 sig_type=std_logic lab=vdd}
T {vernier load 1.2/0.6: about 30 ps step at typ} 2140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNdP4
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2310 0 0 {name=l353 sig_type=std_logic lab=dp4}
C {lab_pin.sym} -20 2340 0 0 {name=l354 sig_type=std_logic lab=d3}
C {lab_pin.sym} 20 2370 0 0 {name=l355 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2340 0 0 {name=l356 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 40 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=MPdP4
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 2370 0 0 {name=l359 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 400 2340 0 0 {name=l360 sig_type=std_logic lab=d3}
C {lab_pin.sym} 440 2310 0 0 {name=l361 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2340 0 0 {name=l362 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 460 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2340 0 0 {name=MNdF4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 2310 0 0 {name=l365 sig_type=std_logic lab=d4}
C {lab_pin.sym} 820 2340 0 0 {name=l366 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 860 2370 0 0 {name=l367 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 2340 0 0 {name=l368 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 880 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2340 0 0 {name=MPdF4
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2370 0 0 {name=l371 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1240 2340 0 0 {name=l372 sig_type=std_logic lab=dp4}
C {lab_pin.sym} 1280 2310 0 0 {name=l373 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2340 0 0 {name=l374 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 1300 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2340 0 0 {name=MSd4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2310 0 0 {name=l377 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1660 2340 0 0 {name=l378 sig_type=std_logic lab=qb3}
C {lab_pin.sym} 1700 2370 0 0 {name=l379 sig_type=std_logic lab=dv4}
C {lab_pin.sym} 1700 2340 0 0 {name=l380 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 1720 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2340 0 0 {name=MCd4
l=0.6u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2370 0 0 {name=l383 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 2340 0 0 {name=l384 sig_type=std_logic lab=dv4}
C {lab_pin.sym} 2120 2310 0 0 {name=l385 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 2340 0 0 {name=l386 sig_type=std_logic lab=vdd}
T {vernier load 1.2/0.6: about 30 ps step at typ} 2140 2280 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 0 2600 0 0 {name=XA4}
C {lab_pin.sym} -100 2570.0 0 0 {name=l389 sig_type=std_logic lab=r4}
C {lab_pin.sym} -100 2590.0 0 0 {name=l390 sig_type=std_logic lab=d4}
C {lab_pin.sym} -100 2610.0 0 0 {name=l391 sig_type=std_logic lab=r4}
C {lab_pin.sym} -100 2630.0 0 0 {name=l392 sig_type=std_logic lab=d4}
C {lab_pin.sym} 100 2570.0 0 0 {name=l393 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 100 2590.0 0 0 {name=l394 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 100 2610.0 0 0 {name=l395 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2630.0 0 0 {name=l396 sig_type=std_logic lab=vss}
T {compare 4} -60 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=MNrP5
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 2570 0 0 {name=l399 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 400 2600 0 0 {name=l400 sig_type=std_logic lab=r4}
C {lab_pin.sym} 440 2630 0 0 {name=l401 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2600 0 0 {name=l402 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=MPrP5
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2630 0 0 {name=l405 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 820 2600 0 0 {name=l406 sig_type=std_logic lab=r4}
C {lab_pin.sym} 860 2570 0 0 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2600 0 0 {name=l408 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 880 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=MNrF5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2570 0 0 {name=l411 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1240 2600 0 0 {name=l412 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1280 2630 0 0 {name=l413 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2600 0 0 {name=l414 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 1300 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2600 0 0 {name=MPrF5
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2630 0 0 {name=l417 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1660 2600 0 0 {name=l418 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1700 2570 0 0 {name=l419 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2600 0 0 {name=l420 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 1720 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2600 0 0 {name=MSr5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2570 0 0 {name=l423 sig_type=std_logic lab=r5}
C {lab_pin.sym} 2080 2600 0 0 {name=l424 sig_type=std_logic lab=code[3]}
C {lab_pin.sym} 2120 2630 0 0 {name=l425 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 2120 2600 0 0 {name=l426 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 2140 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=MCr5
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2890 0 0 {name=l429 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l430 sig_type=std_logic lab=rv5}
C {lab_pin.sym} 20 2830 0 0 {name=l431 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2860 0 0 {name=l432 sig_type=std_logic lab=vdd}
T {vernier load 0.6/0.4: about 15 ps step at typ} 40 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2860 0 0 {name=MNdP5
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 2830 0 0 {name=l435 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 400 2860 0 0 {name=l436 sig_type=std_logic lab=d4}
C {lab_pin.sym} 440 2890 0 0 {name=l437 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 2860 0 0 {name=l438 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 460 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=MPdP5
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 2890 0 0 {name=l441 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 820 2860 0 0 {name=l442 sig_type=std_logic lab=d4}
C {lab_pin.sym} 860 2830 0 0 {name=l443 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2860 0 0 {name=l444 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 880 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2860 0 0 {name=MNdF5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 2830 0 0 {name=l447 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1240 2860 0 0 {name=l448 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 1280 2890 0 0 {name=l449 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 2860 0 0 {name=l450 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 1300 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2860 0 0 {name=MPdF5
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 2890 0 0 {name=l453 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1660 2860 0 0 {name=l454 sig_type=std_logic lab=dp5}
C {lab_pin.sym} 1700 2830 0 0 {name=l455 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2860 0 0 {name=l456 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 1720 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2860 0 0 {name=MSd5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2830 0 0 {name=l459 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2080 2860 0 0 {name=l460 sig_type=std_logic lab=qb4}
C {lab_pin.sym} 2120 2890 0 0 {name=l461 sig_type=std_logic lab=dv5}
C {lab_pin.sym} 2120 2860 0 0 {name=l462 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 2140 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=MCd5
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3150 0 0 {name=l465 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 3120 0 0 {name=l466 sig_type=std_logic lab=dv5}
C {lab_pin.sym} 20 3090 0 0 {name=l467 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3120 0 0 {name=l468 sig_type=std_logic lab=vdd}
T {vernier load 0.6/0.4: about 15 ps step at typ} 40 3060 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 420 3120 0 0 {name=XA5}
C {lab_pin.sym} 320 3090.0 0 0 {name=l471 sig_type=std_logic lab=r5}
C {lab_pin.sym} 320 3110.0 0 0 {name=l472 sig_type=std_logic lab=d5}
C {lab_pin.sym} 320 3130.0 0 0 {name=l473 sig_type=std_logic lab=r5}
C {lab_pin.sym} 320 3150.0 0 0 {name=l474 sig_type=std_logic lab=d5}
C {lab_pin.sym} 520 3090.0 0 0 {name=l475 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 520 3110.0 0 0 {name=l476 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 520 3130.0 0 0 {name=l477 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 3150.0 0 0 {name=l478 sig_type=std_logic lab=vss}
T {compare 5} 360 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3120 0 0 {name=MNrP6
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3090 0 0 {name=l481 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 820 3120 0 0 {name=l482 sig_type=std_logic lab=r5}
C {lab_pin.sym} 860 3150 0 0 {name=l483 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3120 0 0 {name=l484 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 880 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3120 0 0 {name=MPrP6
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3150 0 0 {name=l487 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1240 3120 0 0 {name=l488 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1280 3090 0 0 {name=l489 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3120 0 0 {name=l490 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1300 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3120 0 0 {name=MNrF6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3090 0 0 {name=l493 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1660 3120 0 0 {name=l494 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1700 3150 0 0 {name=l495 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3120 0 0 {name=l496 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 1720 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3120 0 0 {name=MPrF6
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3150 0 0 {name=l499 sig_type=std_logic lab=r6}
C {lab_pin.sym} 2080 3120 0 0 {name=l500 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 2120 3090 0 0 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3120 0 0 {name=l502 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 2140 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MSr6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3350 0 0 {name=l505 sig_type=std_logic lab=r6}
C {lab_pin.sym} -20 3380 0 0 {name=l506 sig_type=std_logic lab=code[2]}
C {lab_pin.sym} 20 3410 0 0 {name=l507 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 20 3380 0 0 {name=l508 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 40 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3380 0 0 {name=MCr6
l=0.3u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3410 0 0 {name=l511 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3380 0 0 {name=l512 sig_type=std_logic lab=rv6}
C {lab_pin.sym} 440 3350 0 0 {name=l513 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3380 0 0 {name=l514 sig_type=std_logic lab=vdd}
T {vernier load 0.45/0.3: about 7 ps step at typ} 460 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3380 0 0 {name=MNdP6
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3350 0 0 {name=l517 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 820 3380 0 0 {name=l518 sig_type=std_logic lab=d5}
C {lab_pin.sym} 860 3410 0 0 {name=l519 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3380 0 0 {name=l520 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 880 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3380 0 0 {name=MPdP6
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3410 0 0 {name=l523 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 1240 3380 0 0 {name=l524 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1280 3350 0 0 {name=l525 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3380 0 0 {name=l526 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1300 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3380 0 0 {name=MNdF6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3350 0 0 {name=l529 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1660 3380 0 0 {name=l530 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 1700 3410 0 0 {name=l531 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3380 0 0 {name=l532 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 1720 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3380 0 0 {name=MPdF6
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3410 0 0 {name=l535 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2080 3380 0 0 {name=l536 sig_type=std_logic lab=dp6}
C {lab_pin.sym} 2120 3350 0 0 {name=l537 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3380 0 0 {name=l538 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 2140 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MSd6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 3610 0 0 {name=l541 sig_type=std_logic lab=d6}
C {lab_pin.sym} -20 3640 0 0 {name=l542 sig_type=std_logic lab=qb5}
C {lab_pin.sym} 20 3670 0 0 {name=l543 sig_type=std_logic lab=dv6}
C {lab_pin.sym} 20 3640 0 0 {name=l544 sig_type=std_logic lab=vss}
T {switch: opened for the later edge} 40 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3640 0 0 {name=MCd6
l=0.3u
w=0.45u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 3670 0 0 {name=l547 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 3640 0 0 {name=l548 sig_type=std_logic lab=dv6}
C {lab_pin.sym} 440 3610 0 0 {name=l549 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3640 0 0 {name=l550 sig_type=std_logic lab=vdd}
T {vernier load 0.45/0.3: about 7 ps step at typ} 460 3580 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 840 3640 0 0 {name=XA6}
C {lab_pin.sym} 740 3610.0 0 0 {name=l553 sig_type=std_logic lab=r6}
C {lab_pin.sym} 740 3630.0 0 0 {name=l554 sig_type=std_logic lab=d6}
C {lab_pin.sym} 740 3650.0 0 0 {name=l555 sig_type=std_logic lab=r6}
C {lab_pin.sym} 740 3670.0 0 0 {name=l556 sig_type=std_logic lab=d6}
C {lab_pin.sym} 940 3610.0 0 0 {name=l557 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 940 3630.0 0 0 {name=l558 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 940 3650.0 0 0 {name=l559 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 3670.0 0 0 {name=l560 sig_type=std_logic lab=vss}
T {compare 6} 780 3560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3640 0 0 {name=MNrP7
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3610 0 0 {name=l563 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1240 3640 0 0 {name=l564 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1280 3670 0 0 {name=l565 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 3640 0 0 {name=l566 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 1300 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3640 0 0 {name=MPrP7
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3670 0 0 {name=l569 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1660 3640 0 0 {name=l570 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1700 3610 0 0 {name=l571 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3640 0 0 {name=l572 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1720 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3640 0 0 {name=MNrF7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3610 0 0 {name=l575 sig_type=std_logic lab=r7}
C {lab_pin.sym} 2080 3640 0 0 {name=l576 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 2120 3670 0 0 {name=l577 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 3640 0 0 {name=l578 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 2140 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MPrF7
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 3930 0 0 {name=l581 sig_type=std_logic lab=r7}
C {lab_pin.sym} -20 3900 0 0 {name=l582 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 20 3870 0 0 {name=l583 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3900 0 0 {name=l584 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 40 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3900 0 0 {name=MSr7
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 3870 0 0 {name=l587 sig_type=std_logic lab=r7}
C {lab_pin.sym} 400 3900 0 0 {name=l588 sig_type=std_logic lab=code[1]}
C {lab_pin.sym} 440 3930 0 0 {name=l589 sig_type=std_logic lab=rv7}
C {lab_pin.sym} 440 3900 0 0 {name=l590 sig_type=std_logic lab=vss}
T {switch alone is the load of the last step} 460 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3900 0 0 {name=MNdP7
l=0.75u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 3870 0 0 {name=l593 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 820 3900 0 0 {name=l594 sig_type=std_logic lab=d6}
C {lab_pin.sym} 860 3930 0 0 {name=l595 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 3900 0 0 {name=l596 sig_type=std_logic lab=vss}
T {pipe: the compare before settles first} 880 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3900 0 0 {name=MPdP7
l=0.75u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 3930 0 0 {name=l599 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 1240 3900 0 0 {name=l600 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1280 3870 0 0 {name=l601 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 3900 0 0 {name=l602 sig_type=std_logic lab=vdd}
T {pipe: the compare before settles first} 1300 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 3900 0 0 {name=MNdF7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 3870 0 0 {name=l605 sig_type=std_logic lab=d7}
C {lab_pin.sym} 1660 3900 0 0 {name=l606 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 1700 3930 0 0 {name=l607 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 3900 0 0 {name=l608 sig_type=std_logic lab=vss}
T {restores the edge and drives the vernier load} 1720 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3900 0 0 {name=MPdF7
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3930 0 0 {name=l611 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2080 3900 0 0 {name=l612 sig_type=std_logic lab=dp7}
C {lab_pin.sym} 2120 3870 0 0 {name=l613 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3900 0 0 {name=l614 sig_type=std_logic lab=vdd}
T {restores the edge and drives the vernier load} 2140 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MSd7
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 4130 0 0 {name=l617 sig_type=std_logic lab=d7}
C {lab_pin.sym} -20 4160 0 0 {name=l618 sig_type=std_logic lab=qb6}
C {lab_pin.sym} 20 4190 0 0 {name=l619 sig_type=std_logic lab=dv7}
C {lab_pin.sym} 20 4160 0 0 {name=l620 sig_type=std_logic lab=vss}
T {switch alone is the load of the last step} 40 4100 0 0 0.2 0.2 {}
C {tdc_arbiter.sym} 420 4160 0 0 {name=XA7}
C {lab_pin.sym} 320 4130.0 0 0 {name=l623 sig_type=std_logic lab=r7}
C {lab_pin.sym} 320 4150.0 0 0 {name=l624 sig_type=std_logic lab=d7}
C {lab_pin.sym} 320 4170.0 0 0 {name=l625 sig_type=std_logic lab=r7}
C {lab_pin.sym} 320 4190.0 0 0 {name=l626 sig_type=std_logic lab=d7}
C {lab_pin.sym} 520 4130.0 0 0 {name=l627 sig_type=std_logic lab=code[0]}
C {lab_pin.sym} 520 4150.0 0 0 {name=l628 sig_type=std_logic lab=qb7}
C {lab_pin.sym} 520 4170.0 0 0 {name=l629 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 4190.0 0 0 {name=l630 sig_type=std_logic lab=vss}
T {compare 7} 360 4080 0 0 0.2 0.2 {}
