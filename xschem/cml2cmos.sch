v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two equal converters, one for each polarity of the input. A rising edge of xp sets q and one of xn clears it, so both edges of out come from the same kind of edge and the duty stays near half whatever the converters' own slopes.} -300 -160 0 0 0.3 0.3 {}
T {Two skewed inverters on the set path and one on the clear path make each window shorter than half a period, so q is never set and cleared at once.} -300 -120 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=in_p}
C {ipin.sym} -300 40 0 0 {name=p1 lab=in_n}
C {opin.sym} -300 80 0 0 {name=p2 lab=out}
C {iopin.sym} -300 120 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vcc}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {replica: each tail at three times ib} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MTP
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=tailp}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {300 uA tail} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MI1P
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 540 30 0 0 {name=l10 lab=tailp}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=in_p}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {hv pair: div2 sits near vcc; 8 um lifts the tail out of triode} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MI2P
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=tailp}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=in_n}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {hv pair: div2 sits near vcc; 8 um lifts the tail out of triode} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPAP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1060 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=ap}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {mirror diode} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPXP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l21 lab=xp}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=ap}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {mirror output} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MYPP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=yp}
C {lab_pin.sym} 20 230 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l27 lab=xp}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=vdd}
T {trip near the middle of the swing of x at every corner} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MYPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l29 lab=yp}
C {lab_pin.sym} 280 290 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 240 260 0 0 {name=l31 lab=xp}
C {lab_pin.sym} 280 260 0 0 {name=l32 lab=vss}
T {trip near the middle of the swing of x at every corner} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MTN
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l33 lab=tailn}
C {lab_pin.sym} 540 290 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 500 260 0 0 {name=l35 lab=ib}
C {lab_pin.sym} 540 260 0 0 {name=l36 lab=vss}
T {300 uA tail} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MI1N
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l37 lab=an}
C {lab_pin.sym} 800 290 0 0 {name=l38 lab=tailn}
C {lab_pin.sym} 760 260 0 0 {name=l39 lab=in_n}
C {lab_pin.sym} 800 260 0 0 {name=l40 lab=vss}
T {hv pair: div2 sits near vcc; 8 um lifts the tail out of triode} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 260 0 0 {name=MI2N
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 1060 290 0 0 {name=l42 lab=tailn}
C {lab_pin.sym} 1020 260 0 0 {name=l43 lab=in_p}
C {lab_pin.sym} 1060 260 0 0 {name=l44 lab=vss}
T {hv pair: div2 sits near vcc; 8 um lifts the tail out of triode} 980 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 260 0 0 {name=MPAN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 290 0 0 {name=l45 lab=an}
C {lab_pin.sym} 1320 230 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l47 lab=an}
C {lab_pin.sym} 1320 260 0 0 {name=l48 lab=vdd}
T {mirror diode} 1240 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPXN
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=xn}
C {lab_pin.sym} 20 490 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -20 520 0 0 {name=l51 lab=an}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=vdd}
T {mirror output} -60 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 520 0 0 {name=MYNP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 550 0 0 {name=l53 lab=yn}
C {lab_pin.sym} 280 490 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 240 520 0 0 {name=l55 lab=xn}
C {lab_pin.sym} 280 520 0 0 {name=l56 lab=vdd}
T {trip near the middle of the swing of x at every corner} 200 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MYNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 490 0 0 {name=l57 lab=yn}
C {lab_pin.sym} 540 550 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 500 520 0 0 {name=l59 lab=xn}
C {lab_pin.sym} 540 520 0 0 {name=l60 lab=vss}
T {trip near the middle of the swing of x at every corner} 460 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 520 0 0 {name=MZPP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l61 lab=zp}
C {lab_pin.sym} 800 490 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 760 520 0 0 {name=l63 lab=yp}
C {lab_pin.sym} 800 520 0 0 {name=l64 lab=vdd}
T {trips low: zp high for less than yp is low} 720 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=MZPN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l65 lab=zp}
C {lab_pin.sym} 1060 550 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1020 520 0 0 {name=l67 lab=yp}
C {lab_pin.sym} 1060 520 0 0 {name=l68 lab=vss}
T {trips low: zp high for less than yp is low} 980 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 520 0 0 {name=MWPP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 550 0 0 {name=l69 lab=wp}
C {lab_pin.sym} 1320 490 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l71 lab=zp}
C {lab_pin.sym} 1320 520 0 0 {name=l72 lab=vdd}
T {trips high: wp low for less than zp is high. A slow rise of wp keeps q from being kicked past vdd} 1240 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MWPN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=wp}
C {lab_pin.sym} 20 810 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=zp}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=vss}
T {trips high: wp low for less than zp is high. A slow rise of wp keeps q from being kicked past vdd} -60 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=MZNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 810 0 0 {name=l77 lab=zn}
C {lab_pin.sym} 280 750 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 240 780 0 0 {name=l79 lab=yn}
C {lab_pin.sym} 280 780 0 0 {name=l80 lab=vdd}
T {trips low: zn high for less than yn is low} 200 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 780 0 0 {name=MZNN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 750 0 0 {name=l81 lab=zn}
C {lab_pin.sym} 540 810 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 500 780 0 0 {name=l83 lab=yn}
C {lab_pin.sym} 540 780 0 0 {name=l84 lab=vss}
T {trips low: zn high for less than yn is low} 460 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MWNP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 800 750 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 760 780 0 0 {name=l87 lab=zn}
C {lab_pin.sym} 800 780 0 0 {name=l88 lab=vdd}
T {dummy gate: equal loads on zp and zn} 720 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MWNN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1060 810 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1020 780 0 0 {name=l91 lab=zn}
C {lab_pin.sym} 1060 780 0 0 {name=l92 lab=vss}
T {dummy gate: equal loads on zp and zn} 980 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MSET
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 810 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1320 750 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1280 780 0 0 {name=l95 lab=wp}
C {lab_pin.sym} 1320 780 0 0 {name=l96 lab=vdd}
T {sets q on the rising edge of xp} 1240 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MCLR
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l97 lab=q}
C {lab_pin.sym} 20 1070 0 0 {name=l98 lab=vss}
C {lab_pin.sym} -20 1040 0 0 {name=l99 lab=zn}
C {lab_pin.sym} 20 1040 0 0 {name=l100 lab=vss}
T {clears q on the rising edge of xn} -60 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1040 0 0 {name=MKSP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 1070 0 0 {name=l101 lab=q_k}
C {lab_pin.sym} 280 1010 0 0 {name=l102 lab=vdd}
C {lab_pin.sym} 240 1040 0 0 {name=l103 lab=q}
C {lab_pin.sym} 280 1040 0 0 {name=l104 lab=vdd}
T {keeper sense, minimum} 200 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1040 0 0 {name=MKSN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l105 lab=q_k}
C {lab_pin.sym} 540 1070 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 500 1040 0 0 {name=l107 lab=q}
C {lab_pin.sym} 540 1040 0 0 {name=l108 lab=vss}
T {keeper sense, minimum} 460 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1040 0 0 {name=MKP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l109 lab=q}
C {lab_pin.sym} 800 1010 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 760 1040 0 0 {name=l111 lab=q_k}
C {lab_pin.sym} 800 1040 0 0 {name=l112 lab=vdd}
T {keeper, weak against set and clear} 720 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=MKN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 0 {name=l113 lab=q}
C {lab_pin.sym} 1060 1070 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1020 1040 0 0 {name=l115 lab=q_k}
C {lab_pin.sym} 1060 1040 0 0 {name=l116 lab=vss}
T {keeper, weak against set and clear} 980 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1040 0 0 {name=MO1P
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 1070 0 0 {name=l117 lab=o1}
C {lab_pin.sym} 1320 1010 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l119 lab=q}
C {lab_pin.sym} 1320 1040 0 0 {name=l120 lab=vdd}
T {buffer, also loads q against the edges of wp and zn} 1240 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MO1N
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l121 lab=o1}
C {lab_pin.sym} 20 1330 0 0 {name=l122 lab=vss}
C {lab_pin.sym} -20 1300 0 0 {name=l123 lab=q}
C {lab_pin.sym} 20 1300 0 0 {name=l124 lab=vss}
T {buffer, also loads q against the edges of wp and zn} -60 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1300 0 0 {name=MO2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 1330 0 0 {name=l125 lab=out}
C {lab_pin.sym} 280 1270 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 240 1300 0 0 {name=l127 lab=o1}
C {lab_pin.sym} 280 1300 0 0 {name=l128 lab=vdd}
T {drives the counter's clock} 200 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1300 0 0 {name=MO2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1270 0 0 {name=l129 lab=out}
C {lab_pin.sym} 540 1330 0 0 {name=l130 lab=vss}
C {lab_pin.sym} 500 1300 0 0 {name=l131 lab=o1}
C {lab_pin.sym} 540 1300 0 0 {name=l132 lab=vss}
T {drives the counter's clock} 460 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1300 0 0 {name=CWXP
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 780 1270 0 0 {name=l133 lab=xp}
C {lab_pin.sym} 780 1330 0 0 {name=l134 lab=vss}
T {wire estimate} 720 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 1300 0 0 {name=CWAP
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 0 {name=l135 lab=ap}
C {lab_pin.sym} 1040 1330 0 0 {name=l136 lab=vss}
T {wire estimate} 980 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 1300 0 0 {name=CWTAILP
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l137 lab=tailp}
C {lab_pin.sym} 1300 1330 0 0 {name=l138 lab=vss}
T {wire estimate} 1240 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CWYP
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l139 lab=yp}
C {lab_pin.sym} 0 1590 0 0 {name=l140 lab=vss}
T {wire estimate} -60 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 1560 0 0 {name=CWXN
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 260 1530 0 0 {name=l141 lab=xn}
C {lab_pin.sym} 260 1590 0 0 {name=l142 lab=vss}
T {wire estimate} 200 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 1560 0 0 {name=CWAN
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 520 1530 0 0 {name=l143 lab=an}
C {lab_pin.sym} 520 1590 0 0 {name=l144 lab=vss}
T {wire estimate} 460 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1560 0 0 {name=CWTAILN
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 780 1530 0 0 {name=l145 lab=tailn}
C {lab_pin.sym} 780 1590 0 0 {name=l146 lab=vss}
T {wire estimate} 720 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 1560 0 0 {name=CWYN
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 0 {name=l147 lab=yn}
C {lab_pin.sym} 1040 1590 0 0 {name=l148 lab=vss}
T {wire estimate} 980 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 1560 0 0 {name=CWQ
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1300 1530 0 0 {name=l149 lab=q}
C {lab_pin.sym} 1300 1590 0 0 {name=l150 lab=vss}
T {wire estimate} 1240 1610 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CWQ_K
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l151 lab=q_k}
C {lab_pin.sym} 0 1850 0 0 {name=l152 lab=vss}
T {wire estimate} -60 1870 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 1820 0 0 {name=CWZP
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 260 1790 0 0 {name=l153 lab=zp}
C {lab_pin.sym} 260 1850 0 0 {name=l154 lab=vss}
T {wire estimate} 200 1870 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 1820 0 0 {name=CWZN
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 520 1790 0 0 {name=l155 lab=zn}
C {lab_pin.sym} 520 1850 0 0 {name=l156 lab=vss}
T {wire estimate} 460 1870 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1820 0 0 {name=CWWP
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 780 1790 0 0 {name=l157 lab=wp}
C {lab_pin.sym} 780 1850 0 0 {name=l158 lab=vss}
T {wire estimate} 720 1870 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 1820 0 0 {name=CWO1
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 0 {name=l159 lab=o1}
C {lab_pin.sym} 1040 1850 0 0 {name=l160 lab=vss}
T {wire estimate} 980 1870 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 1820 0 0 {name=CWOUT
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1300 1790 0 0 {name=l161 lab=out}
C {lab_pin.sym} 1300 1850 0 0 {name=l162 lab=vss}
T {wire estimate} 1240 1870 0 0 0.15 0.15 {layer=13}
