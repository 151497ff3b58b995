v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nodes between two series devices are shared diffusion and carry no wire estimate. The kit adds their junctions.} -300 -240 0 0 0.3 0.3 {}
T {Prescaler a, b divides by 3 when mode is high while a is high, else by 2. Four a cycles make one div cycle.} -300 -160 0 0 0.3 0.3 {}
T {mode = m1 q1 + m0 q0 not q1, so 2 m1 + m0 of the four a cycles take three clocks.} -300 -120 0 0 0.3 0.3 {}
T {The counter runs on ax, which rises half a clock before a, so mode is settled for the whole time a is high.} -300 -200 0 0 0.3 0.3 {}
T {rst clears q0, q1 and b_b while div2 holds the clock low, so the reset devices fight only keepers. a is cleared too, so no state of the prescaler is left over from before the reset.} -300 -80 0 0 0.3 0.3 {}
T {div = not clk and a and sel: one clock low phase in the state q0 = 1, q1 = 0. Its rising edge follows the falling clock edge. sel is low in reset, so a held high cannot reach div.} -300 -40 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -20 1600 0 0 {name=lx1_1 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 20 1570 0 0 {name=lx1_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=lx1_3 sig_type=std_logic lab=vdd}
T {first of three inverters, 0.8/0.4: a light load on the gate} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=MON1
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 280 1570 0 0 {name=lx2_0 sig_type=std_logic lab=dv1}
C {lab_pin.sym} 240 1600 0 0 {name=lx2_1 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 280 1630 0 0 {name=lx2_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1600 0 0 {name=lx2_3 sig_type=std_logic lab=vss}
T {first of three inverters, 0.8/0.4: a light load on the gate} 300 1540 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MCKP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l1000 lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l1001 lab=clk}
C {lab_pin.sym} 20 1930 0 0 {name=l1002 lab=clk_b}
C {lab_pin.sym} 20 1900 0 0 {name=l1003 lab=vdd}
T {clock inverter, falls well before a can rise} -60 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1900 0 0 {name=MCKN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1870 0 0 {name=l1004 lab=clk_b}
C {lab_pin.sym} 240 1900 0 0 {name=l1005 lab=clk}
C {lab_pin.sym} 280 1930 0 0 {name=l1006 lab=vss}
C {lab_pin.sym} 280 1900 0 0 {name=l1007 lab=vss}
T {clock inverter, falls well before a can rise} 200 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1900 0 0 {name=MSP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l1008 lab=vdd}
C {lab_pin.sym} 500 1900 0 0 {name=l1009 lab=q0_b}
C {lab_pin.sym} 540 1930 0 0 {name=l1010 lab=sp1}
C {lab_pin.sym} 540 1900 0 0 {name=l1011 lab=vdd}
T {sel = q0 and not q1, the state before the wrap to reset} 460 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1900 0 0 {name=MSP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 1870 0 0 {name=l1012 lab=sp1}
C {lab_pin.sym} 760 1900 0 0 {name=l1013 lab=q1}
C {lab_pin.sym} 800 1930 0 0 {name=l1014 lab=sel}
C {lab_pin.sym} 800 1900 0 0 {name=l1015 lab=vdd}
T {sel = q0 and not q1, the state before the wrap to reset} 720 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1900 0 0 {name=MSN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1870 0 0 {name=l1016 lab=sel}
C {lab_pin.sym} 1020 1900 0 0 {name=l1017 lab=q0_b}
C {lab_pin.sym} 1060 1930 0 0 {name=l1018 lab=vss}
C {lab_pin.sym} 1060 1900 0 0 {name=l1019 lab=vss}
T {sel = q0 and not q1, the state before the wrap to reset} 980 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1900 0 0 {name=MSN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 1870 0 0 {name=l1020 lab=sel}
C {lab_pin.sym} 1280 1900 0 0 {name=l1021 lab=q1}
C {lab_pin.sym} 1320 1930 0 0 {name=l1022 lab=vss}
C {lab_pin.sym} 1320 1900 0 0 {name=l1023 lab=vss}
T {sel = q0 and not q1, the state before the wrap to reset} 1240 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2160 0 0 {name=MGP1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l1024 lab=vdd}
C {lab_pin.sym} -20 2160 0 0 {name=l1025 lab=clk_b}
C {lab_pin.sym} 20 2190 0 0 {name=l1026 lab=div_n}
C {lab_pin.sym} 20 2160 0 0 {name=l1027 lab=vdd}
T {gate pull-up, ends the pulse} -60 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2160 0 0 {name=MGP2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 2130 0 0 {name=l1028 lab=vdd}
C {lab_pin.sym} 240 2160 0 0 {name=l1029 lab=a}
C {lab_pin.sym} 280 2190 0 0 {name=l1030 lab=div_n}
C {lab_pin.sym} 280 2160 0 0 {name=l1031 lab=vdd}
T {gate pull-up} 200 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2160 0 0 {name=MGP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2130 0 0 {name=l1032 lab=vdd}
C {lab_pin.sym} 500 2160 0 0 {name=l1033 lab=sel}
C {lab_pin.sym} 540 2190 0 0 {name=l1034 lab=div_n}
C {lab_pin.sym} 540 2160 0 0 {name=l1035 lab=vdd}
T {gate pull-up} 460 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2160 0 0 {name=MGN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 2130 0 0 {name=l1036 lab=div_n}
C {lab_pin.sym} 760 2160 0 0 {name=l1037 lab=clk_b}
C {lab_pin.sym} 800 2190 0 0 {name=l1038 lab=gn1}
C {lab_pin.sym} 800 2160 0 0 {name=l1039 lab=vss}
T {clk_b on top: it arrives last and times the rising edge of div} 720 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2160 0 0 {name=MGN2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 2130 0 0 {name=l1040 lab=gn1}
C {lab_pin.sym} 1020 2160 0 0 {name=l1041 lab=a}
C {lab_pin.sym} 1060 2190 0 0 {name=l1042 lab=gn2}
C {lab_pin.sym} 1060 2160 0 0 {name=l1043 lab=vss}
T {a selects one clock low phase in each prescaler cycle} 980 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2160 0 0 {name=MGN3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 2130 0 0 {name=l1044 lab=gn2}
C {lab_pin.sym} 1280 2160 0 0 {name=l1045 lab=sel}
C {lab_pin.sym} 1320 2190 0 0 {name=l1046 lab=vss}
C {lab_pin.sym} 1320 2160 0 0 {name=l1047 lab=vss}
T {sel picks one prescaler cycle of four} 1240 2210 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2420 0 0 {name=MAKP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2390 0 0 {name=l1048 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l1049 lab=a_k}
C {lab_pin.sym} 20 2450 0 0 {name=l1050 lab=a}
C {lab_pin.sym} 20 2420 0 0 {name=l1051 lab=vdd}
T {weak keeper: a floats while clk is low} -60 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2420 0 0 {name=MAKN
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 2390 0 0 {name=l1052 lab=a}
C {lab_pin.sym} 240 2420 0 0 {name=l1053 lab=a_k}
C {lab_pin.sym} 280 2450 0 0 {name=l1054 lab=vss}
C {lab_pin.sym} 280 2420 0 0 {name=l1055 lab=vss}
T {weak keeper: a floats while clk is low} 200 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2420 0 0 {name=MAFP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 2390 0 0 {name=l1056 lab=vdd}
C {lab_pin.sym} 500 2420 0 0 {name=l1057 lab=a}
C {lab_pin.sym} 540 2450 0 0 {name=l1058 lab=a_k}
C {lab_pin.sym} 540 2420 0 0 {name=l1059 lab=vdd}
T {keeper sense, minimum} 460 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2420 0 0 {name=MAFN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 2390 0 0 {name=l1060 lab=a_k}
C {lab_pin.sym} 760 2420 0 0 {name=l1061 lab=a}
C {lab_pin.sym} 800 2450 0 0 {name=l1062 lab=vss}
C {lab_pin.sym} 800 2420 0 0 {name=l1063 lab=vss}
T {keeper sense, minimum} 720 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2420 0 0 {name=MBKP
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 2390 0 0 {name=l1064 lab=vdd}
C {lab_pin.sym} 1020 2420 0 0 {name=l1065 lab=b}
C {lab_pin.sym} 1060 2450 0 0 {name=l1066 lab=b_b}
C {lab_pin.sym} 1060 2420 0 0 {name=l1067 lab=vdd}
T {weak keeper: b_b floats while clk is low} 980 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2420 0 0 {name=MBKN
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 2390 0 0 {name=l1068 lab=b_b}
C {lab_pin.sym} 1280 2420 0 0 {name=l1069 lab=b}
C {lab_pin.sym} 1320 2450 0 0 {name=l1070 lab=vss}
C {lab_pin.sym} 1320 2420 0 0 {name=l1071 lab=vss}
T {weak keeper: b_b floats while clk is low} 1240 2470 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 2680 0 0 {name=CWAX
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 0 2650 0 0 {name=l1072 lab=ax}
C {lab_pin.sym} 0 2710 0 0 {name=l1073 lab=vss}
T {wire estimate} -60 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 2680 0 0 {name=CWAY
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 260 2650 0 0 {name=l1074 lab=ay}
C {lab_pin.sym} 260 2710 0 0 {name=l1075 lab=vss}
T {wire estimate} 200 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 2680 0 0 {name=CWA
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 520 2650 0 0 {name=l1076 lab=a}
C {lab_pin.sym} 520 2710 0 0 {name=l1077 lab=vss}
T {wire estimate} 460 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 2680 0 0 {name=CWBX
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 780 2650 0 0 {name=l1078 lab=bx}
C {lab_pin.sym} 780 2710 0 0 {name=l1079 lab=vss}
T {wire estimate} 720 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 2680 0 0 {name=CWBY
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 1040 2650 0 0 {name=l1080 lab=by}
C {lab_pin.sym} 1040 2710 0 0 {name=l1081 lab=vss}
T {wire estimate} 980 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 2680 0 0 {name=CWB_B
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1300 2650 0 0 {name=l1082 lab=b_b}
C {lab_pin.sym} 1300 2710 0 0 {name=l1083 lab=vss}
T {wire estimate} 1240 2730 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 2940 0 0 {name=CWB
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 0 2910 0 0 {name=l1084 lab=b}
C {lab_pin.sym} 0 2970 0 0 {name=l1085 lab=vss}
T {wire estimate} -60 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 2940 0 0 {name=CWQ0
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 260 2910 0 0 {name=l1086 lab=q0}
C {lab_pin.sym} 260 2970 0 0 {name=l1087 lab=vss}
T {wire estimate} 200 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 2940 0 0 {name=CWQ1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 520 2910 0 0 {name=l1088 lab=q1}
C {lab_pin.sym} 520 2970 0 0 {name=l1089 lab=vss}
T {wire estimate} 460 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 2940 0 0 {name=CWQ1_B
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 780 2910 0 0 {name=l1090 lab=q1_b}
C {lab_pin.sym} 780 2970 0 0 {name=l1091 lab=vss}
T {wire estimate} 720 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 2940 0 0 {name=CWSEL
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1040 2910 0 0 {name=l1092 lab=sel}
C {lab_pin.sym} 1040 2970 0 0 {name=l1093 lab=vss}
T {wire estimate} 980 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 2940 0 0 {name=CWCLK_B
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1300 2910 0 0 {name=l1094 lab=clk_b}
C {lab_pin.sym} 1300 2970 0 0 {name=l1095 lab=vss}
T {wire estimate} 1240 2990 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=CWDIV_N
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l1096 lab=div_n}
C {lab_pin.sym} 0 3230 0 0 {name=l1097 lab=vss}
T {wire estimate} -60 3250 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 3200 0 0 {name=CWDV1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 260 3170 0 0 {name=l1098 lab=dv1}
C {lab_pin.sym} 260 3230 0 0 {name=l1099 lab=vss}
T {wire estimate} 200 3250 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 3200 0 0 {name=CWDV2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 520 3170 0 0 {name=l1100 lab=dv2}
C {lab_pin.sym} 520 3230 0 0 {name=l1101 lab=vss}
T {wire estimate} 460 3250 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 2700 0 0 {name=CWQ0B
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 0 {name=l1000 lab=q0_b}
C {lab_pin.sym} 1040 2730 0 0 {name=l1001 lab=vss}
T {wire estimate} 980 2750 0 0 0.15 0.15 {layer=13}
C {xschem/div_inv.sym} 1300 2700 0 0 {name=XQ0B}
C {lab_pin.sym} 1180 2680 0 0 {name=l2990 lab=q0}
C {lab_pin.sym} 1420 2640 0 0 {name=l2991 lab=q0_b}
C {lab_pin.sym} 1420 2680 0 0 {name=l2992 lab=vdd}
C {lab_pin.sym} 1420 2720 0 0 {name=l2993 lab=vss}
T {q0 inverse for sel} 1240 2750 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 3530 0 0 {name=CWAK
model=cparasitic
C=0.5f
spiceprefix=X}
C {lab_pin.sym} 0 3500 0 0 {name=l1018 lab=a_k}
C {lab_pin.sym} 0 3560 0 0 {name=l1019 lab=vss}
T {wire estimate} -60 3580 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3860 0 0 {name=MAR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3830 0 0 {name=l1000 lab=a}
C {lab_pin.sym} -20 3860 0 0 {name=l1001 lab=rst}
C {lab_pin.sym} 20 3890 0 0 {name=l1002 lab=vss}
C {lab_pin.sym} 20 3860 0 0 {name=l1003 lab=vss}
T {clears a in reset against its keeper only, so every restart starts from one state} -60 3910 0 0 0.15 0.15 {layer=13}
