v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Prescaler a, b divides by 3 when mode is high while a is high, else by 2. Four a cycles make one div cycle.} -300 -160 0 0 0.3 0.3 {}
T {mode = m1 q1 + m0 q0 not q1, so 2 m1 + m0 of the four a cycles take three clocks.} -300 -120 0 0 0.3 0.3 {}
T {The counter runs on ax, which rises half a clock before a, so mode is settled for the whole time a is high.} -300 -200 0 0 0.3 0.3 {}
T {rst clears q0, q1 and b_b while div2 holds the clock low, so the reset devices never fight a flop. a needs no reset: with b high and mode low the first clock clears it.} -300 -80 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p1 lab=m1}
C {ipin.sym} -300 80 0 0 {name=p2 lab=m0}
C {ipin.sym} -300 120 0 0 {name=p3 lab=rst}
C {opin.sym} -300 160 0 0 {name=p4 lab=div}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l49 lab=ap1}
C {lab_pin.sym} -20 0 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l52 lab=vdd}
T {three in series charging ax and the counter clock in half a clock} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MA2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l53 lab=ap2}
C {lab_pin.sym} 240 0 0 0 {name=l54 lab=a}
C {lab_pin.sym} 280 -30 0 0 {name=l55 lab=ap1}
C {lab_pin.sym} 280 0 0 0 {name=l56 lab=vdd}
T {three in series charging ax and the counter clock in half a clock} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=MA3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 30 0 0 {name=l57 lab=ax}
C {lab_pin.sym} 500 0 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 540 -30 0 0 {name=l59 lab=ap2}
C {lab_pin.sym} 540 0 0 0 {name=l60 lab=vdd}
T {three in series charging ax and the counter clock in half a clock} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MA4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l61 lab=ax}
C {lab_pin.sym} 760 0 0 0 {name=l62 lab=a}
C {lab_pin.sym} 800 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l64 lab=vss}
T {input stage, minimum} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MA5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l65 lab=ax}
C {lab_pin.sym} 1020 0 0 0 {name=l66 lab=b}
C {lab_pin.sym} 1060 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l68 lab=vss}
T {input stage, minimum} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MA6
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l69 lab=ay}
C {lab_pin.sym} 1280 0 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 1320 -30 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l72 lab=vdd}
T {precharge} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MA7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l73 lab=ay}
C {lab_pin.sym} -20 260 0 0 {name=l74 lab=ax}
C {lab_pin.sym} 20 290 0 0 {name=l75 lab=an2}
C {lab_pin.sym} 20 260 0 0 {name=l76 lab=vss}
T {fast discharge at the full clock rate} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MA8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l77 lab=an2}
C {lab_pin.sym} 240 260 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 280 290 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l80 lab=vss}
T {fast discharge at the full clock rate} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MA9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l81 lab=a}
C {lab_pin.sym} 500 260 0 0 {name=l82 lab=ay}
C {lab_pin.sym} 540 230 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l84 lab=vdd}
T {drives the b flop and the counter clock} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MA10
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l85 lab=a}
C {lab_pin.sym} 760 260 0 0 {name=l86 lab=clk}
C {lab_pin.sym} 800 290 0 0 {name=l87 lab=an3}
C {lab_pin.sym} 800 260 0 0 {name=l88 lab=vss}
T {weak pull-down keeps the a glitch small} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MA11
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l89 lab=an3}
C {lab_pin.sym} 1020 260 0 0 {name=l90 lab=ay}
C {lab_pin.sym} 1060 290 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1060 260 0 0 {name=l92 lab=vss}
T {weak pull-down keeps the a glitch small} 980 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l93 lab=bp1}
C {lab_pin.sym} 1280 260 0 0 {name=l94 lab=a}
C {lab_pin.sym} 1320 230 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1320 260 0 0 {name=l96 lab=vdd}
T {recharges bx within half a clock at slow} 1240 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l97 lab=bx}
C {lab_pin.sym} -20 520 0 0 {name=l98 lab=clk}
C {lab_pin.sym} 20 490 0 0 {name=l99 lab=bp1}
C {lab_pin.sym} 20 520 0 0 {name=l100 lab=vdd}
T {recharges bx within half a clock at slow} -60 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=MB3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 490 0 0 {name=l101 lab=bm}
C {lab_pin.sym} 240 520 0 0 {name=l102 lab=a}
C {lab_pin.sym} 280 550 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 280 520 0 0 {name=l104 lab=vss}
T {a below the mode branches, so bx never shares charge with a discharged node} 200 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MB4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l105 lab=bx}
C {lab_pin.sym} 500 520 0 0 {name=l106 lab=m1}
C {lab_pin.sym} 540 550 0 0 {name=l107 lab=bs1}
C {lab_pin.sym} 540 520 0 0 {name=l108 lab=vss}
T {mode m1 and q1, static input at the top} 460 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 520 0 0 {name=MB5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 490 0 0 {name=l109 lab=bs1}
C {lab_pin.sym} 760 520 0 0 {name=l110 lab=q1}
C {lab_pin.sym} 800 550 0 0 {name=l111 lab=bm}
C {lab_pin.sym} 800 520 0 0 {name=l112 lab=vss}
T {mode m1 and q1, static input at the top} 720 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MB6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l113 lab=bx}
C {lab_pin.sym} 1020 520 0 0 {name=l114 lab=m0}
C {lab_pin.sym} 1060 550 0 0 {name=l115 lab=bs2}
C {lab_pin.sym} 1060 520 0 0 {name=l116 lab=vss}
T {mode m0 and q0 and not q1, static input at the top} 980 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 520 0 0 {name=MB7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l117 lab=bs2}
C {lab_pin.sym} 1280 520 0 0 {name=l118 lab=q0}
C {lab_pin.sym} 1320 550 0 0 {name=l119 lab=bs3}
C {lab_pin.sym} 1320 520 0 0 {name=l120 lab=vss}
T {mode m0 and q0 and not q1, static input at the top} 1240 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MB8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l121 lab=bs3}
C {lab_pin.sym} -20 780 0 0 {name=l122 lab=q1_b}
C {lab_pin.sym} 20 810 0 0 {name=l123 lab=bm}
C {lab_pin.sym} 20 780 0 0 {name=l124 lab=vss}
T {mode m0 and q0 and not q1, static input at the top} -60 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MB9
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l125 lab=by}
C {lab_pin.sym} 240 780 0 0 {name=l126 lab=clk}
C {lab_pin.sym} 280 750 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 280 780 0 0 {name=l128 lab=vdd}
T {precharge} 200 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MB10
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l129 lab=by}
C {lab_pin.sym} 500 780 0 0 {name=l130 lab=bx}
C {lab_pin.sym} 540 810 0 0 {name=l131 lab=bn2}
C {lab_pin.sym} 540 780 0 0 {name=l132 lab=vss}
T {fast discharge at the full clock rate} 460 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=MB11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 750 0 0 {name=l133 lab=bn2}
C {lab_pin.sym} 760 780 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 800 810 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 800 780 0 0 {name=l136 lab=vss}
T {fast discharge at the full clock rate} 720 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=MB12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l137 lab=b_b}
C {lab_pin.sym} 1020 780 0 0 {name=l138 lab=by}
C {lab_pin.sym} 1060 750 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1060 780 0 0 {name=l140 lab=vdd}
T {output stage} 980 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 780 0 0 {name=MB13
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 750 0 0 {name=l141 lab=b_b}
C {lab_pin.sym} 1280 780 0 0 {name=l142 lab=clk}
C {lab_pin.sym} 1320 810 0 0 {name=l143 lab=bn3}
C {lab_pin.sym} 1320 780 0 0 {name=l144 lab=vss}
T {weak pull-down keeps the glitch small} 1240 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MB14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l145 lab=bn3}
C {lab_pin.sym} -20 1040 0 0 {name=l146 lab=by}
C {lab_pin.sym} 20 1070 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l148 lab=vss}
T {weak pull-down keeps the glitch small} -60 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MBR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l149 lab=b_b}
C {lab_pin.sym} 240 1040 0 0 {name=l150 lab=rst}
C {lab_pin.sym} 280 1070 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l152 lab=vss}
T {reset to b high: the first clock is spent in b, which aligns div} 200 1090 0 0 0.15 0.15 {layer=13}
C {xschem/div_inv.sym} 520 1040 0 0 {name=XB}
C {lab_pin.sym} 400 1020 0 0 {name=l153 lab=b_b}
C {lab_pin.sym} 640 980 0 0 {name=l154 lab=b}
C {lab_pin.sym} 640 1020 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 640 1060 0 0 {name=l156 lab=vss}
T {b for the a flop} 460 1090 0 0 0.15 0.15 {layer=13}
C {xschem/div_tspc_clear.sym} 780 1040 0 0 {name=XF0}
C {lab_pin.sym} 660 980 0 0 {name=l157 lab=q1_b}
C {lab_pin.sym} 660 1020 0 0 {name=l158 lab=ax}
C {lab_pin.sym} 660 1060 0 0 {name=l159 lab=rst}
C {lab_pin.sym} 900 980 0 0 {name=l160 lab=q0}
C {lab_pin.sym} 900 1020 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 900 1060 0 0 {name=l162 lab=vss}
T {q0 <= q1} 720 1090 0 0 0.15 0.15 {layer=13}
C {xschem/div_tspc_clear.sym} 1040 1040 0 0 {name=XF1}
C {lab_pin.sym} 920 980 0 0 {name=l163 lab=q0}
C {lab_pin.sym} 920 1020 0 0 {name=l164 lab=ax}
C {lab_pin.sym} 920 1060 0 0 {name=l165 lab=rst}
C {lab_pin.sym} 1160 980 0 0 {name=l166 lab=q1}
C {lab_pin.sym} 1160 1020 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1160 1060 0 0 {name=l168 lab=vss}
T {q1 <= not q0} 980 1090 0 0 0.15 0.15 {layer=13}
C {xschem/div_inv.sym} 1300 1040 0 0 {name=XQ1B}
C {lab_pin.sym} 1180 1020 0 0 {name=l169 lab=q1}
C {lab_pin.sym} 1420 980 0 0 {name=l170 lab=q1_b}
C {lab_pin.sym} 1420 1020 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1420 1060 0 0 {name=l172 lab=vss}
T {q1 inverse} 1240 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MOP
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l173 lab=div}
C {lab_pin.sym} -20 1300 0 0 {name=l174 lab=dv2}
C {lab_pin.sym} 20 1270 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l176 lab=vdd}
T {last of three inverters, 6/3: an edge near 25 ps into the TDC and the logic, like ref's, so the TDC's first compare and pipe see two equal slopes} -60 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1300 0 0 {name=MON
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1270 0 0 {name=l177 lab=div}
C {lab_pin.sym} 240 1300 0 0 {name=l178 lab=dv2}
C {lab_pin.sym} 280 1330 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 280 1300 0 0 {name=l180 lab=vss}
T {last of three inverters, 6/3: an edge near 25 ps into the TDC and the logic, like ref's, so the TDC's first compare and pipe see two equal slopes} 200 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 1300 0 0 {name=CWCK
model=cparasitic
C=10f
spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l181 lab=clk}
C {lab_pin.sym} 520 1330 0 0 {name=l182 lab=vss}
T {clock wire estimate} 460 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1300 0 0 {name=CWD
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l183 lab=div}
C {lab_pin.sym} 780 1330 0 0 {name=l184 lab=vss}
T {wire estimate} 720 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MOP1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1630 0 0 {name=lx1_0 sig_type=std_logic lab=dv1}
C {lab_pin.sym} -20 1600 0 0 {name=lx1_1 sig_type=std_logic lab=q0}
C {lab_pin.sym} 20 1570 0 0 {name=lx1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=lx1_3 sig_type=std_logic lab=vdd}
T {first of three inverters, 0.8/0.4: a light load on the flop's output} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MON1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1570 0 0 {name=lx2_0 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 240 1600 0 0 {name=lx2_1 sig_type=std_logic lab=q0}
C {lab_pin.sym} 280 1630 0 0 {name=lx2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=lx2_3 sig_type=std_logic lab=vss}
T {first of three inverters, 0.8/0.4: a light load on the flop's output} 300 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1600 0 0 {name=MOP2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 540 1630 0 0 {name=lx3_0 sig_type=std_logic lab=dv2}
C {lab_pin.sym} 500 1600 0 0 {name=lx3_1 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 540 1570 0 0 {name=lx3_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1600 0 0 {name=lx3_3 sig_type=std_logic lab=vdd}
T {second of three inverters, 2.4/1.2: a fan-out of three} 560 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=MON2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 800 1570 0 0 {name=lx4_0 sig_type=std_logic lab=dv2}
C {lab_pin.sym} 760 1600 0 0 {name=lx4_1 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 800 1630 0 0 {name=lx4_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1600 0 0 {name=lx4_3 sig_type=std_logic lab=vss}
T {second of three inverters, 2.4/1.2: a fan-out of three} 820 1540 0 0 0.2 0.2 {}
