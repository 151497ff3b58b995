v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 80 0 0 {name=p2 lab=rst}
C {opin.sym} -300 120 0 0 {name=p3 lab=q}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {input stage, minimum} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l13 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l15 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l16 lab=vdd}
T {input stage, minimum} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l18 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=vss}
T {input stage, minimum} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l21 lab=y}
C {lab_pin.sym} 760 0 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l24 lab=vdd}
T {precharge} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=l26 lab=x}
C {lab_pin.sym} 1060 30 0 0 {name=l27 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=l28 lab=vss}
T {fast discharge of y keeps the q glitch small} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 1280 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 1320 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=vss}
T {fast discharge of y keeps the q glitch small} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=q}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l36 lab=vdd}
T {output stage} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l37 lab=q}
C {lab_pin.sym} 240 260 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 280 290 0 0 {name=l39 lab=n3}
C {lab_pin.sym} 280 260 0 0 {name=l40 lab=vss}
T {weak pull-down keeps the q glitch small} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l41 lab=n3}
C {lab_pin.sym} 500 260 0 0 {name=l42 lab=y}
C {lab_pin.sym} 540 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l44 lab=vss}
T {weak pull-down keeps the q glitch small} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l45 lab=q}
C {lab_pin.sym} 760 260 0 0 {name=l46 lab=rst}
C {lab_pin.sym} 800 290 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l48 lab=vss}
T {reset while the clock is held low, no contention} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MK1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l1102 lab=vdd}
C {lab_pin.sym} -20 560 0 0 {name=l1103 lab=q}
C {lab_pin.sym} 20 590 0 0 {name=l1104 lab=qk}
C {lab_pin.sym} 20 560 0 0 {name=l1105 lab=vdd}
T {keeper sense, minimum} -60 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 560 0 0 {name=MK2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 530 0 0 {name=l1106 lab=qk}
C {lab_pin.sym} 240 560 0 0 {name=l1107 lab=q}
C {lab_pin.sym} 280 590 0 0 {name=l1108 lab=vss}
C {lab_pin.sym} 280 560 0 0 {name=l1109 lab=vss}
T {keeper sense, minimum} 200 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 560 0 0 {name=MK3
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 530 0 0 {name=l1110 lab=vdd}
C {lab_pin.sym} 500 560 0 0 {name=l1111 lab=qk}
C {lab_pin.sym} 540 590 0 0 {name=l1112 lab=q}
C {lab_pin.sym} 540 560 0 0 {name=l1113 lab=vdd}
T {weak keeper: q floats while clk is low} 460 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 560 0 0 {name=MK4
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 530 0 0 {name=l1114 lab=q}
C {lab_pin.sym} 760 560 0 0 {name=l1115 lab=qk}
C {lab_pin.sym} 800 590 0 0 {name=l1116 lab=vss}
C {lab_pin.sym} 800 560 0 0 {name=l1117 lab=vss}
T {weak keeper: q floats while clk is low} 720 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 560 0 0 {name=CWX
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 1040 530 0 0 {name=l1118 lab=x}
C {lab_pin.sym} 1040 590 0 0 {name=l1119 lab=vss}
T {wire estimate} 980 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 560 0 0 {name=CWY
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 1300 530 0 0 {name=l1120 lab=y}
C {lab_pin.sym} 1300 590 0 0 {name=l1121 lab=vss}
T {wire estimate} 1240 610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 890 0 0 {name=CWQK
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 0 860 0 0 {name=l1020 lab=qk}
C {lab_pin.sym} 0 920 0 0 {name=l1021 lab=vss}
T {wire estimate} -60 940 0 0 0.15 0.15 {layer=13}
