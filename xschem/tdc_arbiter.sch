v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=a}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=b}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=arm1}
C {ipin.sym} -400 -510 0 0 {name=p3 lab=arm2}
C {opin.sym} -400 -480 0 0 {name=p4 lab=q}
C {opin.sym} -400 -450 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input 2/0.13: pulls its side as soon as its edge arrives} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=x2}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 440 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {input 2/0.13: pulls its side as soon as its edge arrives} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=qb}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=q}
C {lab_pin.sym} 860 30 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {latch nmos 1.5: no stronger than the pmos, so a tie rests high} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MN2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -30 0 0 {name=l19 sig_type=std_logic lab=q}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 30 0 0 {name=l21 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {latch nmos 1.5: no stronger than the pmos, so a tie rests high} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 0 {name=l25 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {latch pmos 1.5: holds the losing side high until reset} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -30 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {latch pmos 1.5: holds the losing side high until reset} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MR1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l37 sig_type=std_logic lab=ra}
C {lab_pin.sym} -20 260 0 0 {name=l38 sig_type=std_logic lab=arm1}
C {lab_pin.sym} 20 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: only with both arms low} 40 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MR2
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 290 0 0 {name=l43 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 260 0 0 {name=l44 sig_type=std_logic lab=arm2}
C {lab_pin.sym} 440 230 0 0 {name=l45 sig_type=std_logic lab=ra}
C {lab_pin.sym} 440 260 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: only with both arms low} 460 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MR3
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 290 0 0 {name=l49 sig_type=std_logic lab=rb}
C {lab_pin.sym} 820 260 0 0 {name=l50 sig_type=std_logic lab=arm1}
C {lab_pin.sym} 860 230 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: same stack on the other side} 880 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MR4
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 290 0 0 {name=l55 sig_type=std_logic lab=q}
C {lab_pin.sym} 1240 260 0 0 {name=l56 sig_type=std_logic lab=arm2}
C {lab_pin.sym} 1280 230 0 0 {name=l57 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 260 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {reset 0.4 in series: same stack on the other side} 1300 200 0 0 0.2 0.2 {}
