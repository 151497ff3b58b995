v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=clk_p}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk_n}
C {ipin.sym} -300 80 0 0 {name=p2 lab=rst}
C {opin.sym} -300 120 0 0 {name=p3 lab=out_p}
C {opin.sym} -300 160 0 0 {name=p4 lab=out_n}
C {iopin.sym} -300 200 0 0 {name=p5 lab=ib}
C {iopin.sym} -300 240 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {replica at half the tail width, near threshold} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=RBP
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=gp}
T {5 k with 100 fF: corner near 0.3 GHz} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RBN
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=gn}
T {5 k with 100 fF: corner near 0.3 GHz} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 780 0 0 0 {name=CCP
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l9 lab=clk_p}
C {lab_pin.sym} 780 30 0 0 {name=l10 lab=gp}
T {100 fF, several times the tail gates} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CCN
model=cap_cmim
w=8u
l=8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 lab=clk_n}
C {lab_pin.sym} 1040 30 0 0 {name=l12 lab=gn}
T {100 fF, several times the tail gates} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MTM
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=em_mt}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=vss}
T {wide: biased near threshold so the clock swing switches it} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MLM
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l17 lab=em_ml}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 20 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l20 lab=vss}
T {wide: biased near threshold so the clock swing switches it} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MTS
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l21 lab=em_st}
C {lab_pin.sym} 240 260 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 280 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l24 lab=vss}
T {wide: biased near threshold so the clock swing switches it} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MLS
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l25 lab=em_sl}
C {lab_pin.sym} 500 260 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 540 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l28 lab=vss}
T {wide: biased near threshold so the clock swing switches it} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 780 260 0 0 {name=QM1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=m_n}
C {lab_pin.sym} 760 260 0 0 {name=l30 lab=out_n}
C {lab_pin.sym} 800 290 0 0 {name=l31 lab=em_mt}
C {lab_pin.sym} 800 260 0 0 {name=l32 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 1040 260 0 0 {name=QM2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1060 230 0 0 {name=l33 lab=m_p}
C {lab_pin.sym} 1020 260 0 0 {name=l34 lab=out_p}
C {lab_pin.sym} 1060 290 0 0 {name=l35 lab=em_mt}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 980 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 1300 260 0 0 {name=QM3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1320 230 0 0 {name=l37 lab=m_n}
C {lab_pin.sym} 1280 260 0 0 {name=l38 lab=m_p}
C {lab_pin.sym} 1320 290 0 0 {name=l39 lab=em_ml}
C {lab_pin.sym} 1320 260 0 0 {name=l40 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 1240 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QM4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=m_p}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=m_n}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=em_ml}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} -60 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 280 490 0 0 {name=l45 lab=out_n}
C {lab_pin.sym} 240 520 0 0 {name=l46 lab=m_p}
C {lab_pin.sym} 280 550 0 0 {name=l47 lab=em_st}
C {lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 200 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 520 520 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 540 490 0 0 {name=l49 lab=out_p}
C {lab_pin.sym} 500 520 0 0 {name=l50 lab=m_n}
C {lab_pin.sym} 540 550 0 0 {name=l51 lab=em_st}
C {lab_pin.sym} 540 520 0 0 {name=l52 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 460 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 780 520 0 0 {name=QS3
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 800 490 0 0 {name=l53 lab=out_n}
C {lab_pin.sym} 760 520 0 0 {name=l54 lab=out_p}
C {lab_pin.sym} 800 550 0 0 {name=l55 lab=em_sl}
C {lab_pin.sym} 800 520 0 0 {name=l56 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 720 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/npn13G2.sym} 1040 520 0 0 {name=QS4
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1060 490 0 0 {name=l57 lab=out_p}
C {lab_pin.sym} 1020 520 0 0 {name=l58 lab=out_n}
C {lab_pin.sym} 1060 550 0 0 {name=l59 lab=em_sl}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=vss}
T {one emitter: about 0.5 mA a latch, light latch nodes} 980 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 1300 520 0 0 {name=RLM1
w=1u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1300 490 0 0 {name=l61 lab=vcc}
C {lab_pin.sym} 1300 550 0 0 {name=l62 lab=m_p}
T {640 ohm: about 0.4 V swing at slow} 1240 570 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RLM2
w=1u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 750 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 0 810 0 0 {name=l64 lab=m_n}
T {640 ohm: about 0.4 V swing at slow} -60 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 260 780 0 0 {name=RLS1
w=1u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 260 750 0 0 {name=l65 lab=vcc}
C {lab_pin.sym} 260 810 0 0 {name=l66 lab=out_p}
T {640 ohm: about 0.4 V swing at slow} 200 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/rppd.sym} 520 780 0 0 {name=RLS2
w=1u
l=2.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 520 750 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 520 810 0 0 {name=l68 lab=out_n}
T {640 ohm: about 0.4 V swing at slow} 460 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 780 0 0 {name=MRP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 810 0 0 {name=l69 lab=rst_b}
C {lab_pin.sym} 760 780 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 800 750 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 800 780 0 0 {name=l72 lab=vdd}
T {reset input buffer, small: little of rst's edge reaches rst_b} 720 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=MRN1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 750 0 0 {name=l73 lab=rst_b}
C {lab_pin.sym} 1020 780 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 1060 810 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1060 780 0 0 {name=l76 lab=vss}
T {reset input buffer, small: little of rst's edge reaches rst_b} 980 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 780 0 0 {name=MRP2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 810 0 0 {name=l77 lab=rst_i}
C {lab_pin.sym} 1280 780 0 0 {name=l78 lab=rst_b}
C {lab_pin.sym} 1320 750 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 780 0 0 {name=l80 lab=vdd}
T {drives both reset gates} 1240 830 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MRN2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l81 lab=rst_i}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=rst_b}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l84 lab=vss}
T {drives both reset gates} -60 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1040 0 0 {name=MRM
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1010 0 0 {name=l85 lab=m_p}
C {lab_pin.sym} 240 1040 0 0 {name=l86 lab=rst_i}
C {lab_pin.sym} 280 1070 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 280 1040 0 0 {name=l88 lab=vss}
T {hv: drain sees VCC. Outsinks the tail to force m low} 200 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=MRS
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1010 0 0 {name=l89 lab=out_p}
C {lab_pin.sym} 500 1040 0 0 {name=l90 lab=rst_i}
C {lab_pin.sym} 540 1070 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l92 lab=vss}
T {hv: drain sees VCC. Outsinks the tail to force out low} 460 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1040 0 0 {name=CWM1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 780 1010 0 0 {name=l93 lab=m_p}
C {lab_pin.sym} 780 1070 0 0 {name=l94 lab=vss}
T {wire estimate} 720 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 1040 0 0 {name=CWM2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 0 {name=l95 lab=m_n}
C {lab_pin.sym} 1040 1070 0 0 {name=l96 lab=vss}
T {wire estimate} 980 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 1040 0 0 {name=CWS1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l97 lab=out_p}
C {lab_pin.sym} 1300 1070 0 0 {name=l98 lab=vss}
T {wire estimate} 1240 1090 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CWS2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l99 lab=out_n}
C {lab_pin.sym} 0 1330 0 0 {name=l100 lab=vss}
T {wire estimate} -60 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 1300 0 0 {name=CWGP
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 260 1270 0 0 {name=l101 lab=gp}
C {lab_pin.sym} 260 1330 0 0 {name=l102 lab=vss}
T {wire estimate} 200 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 1300 0 0 {name=CWGN
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 520 1270 0 0 {name=l103 lab=gn}
C {lab_pin.sym} 520 1330 0 0 {name=l104 lab=vss}
T {wire estimate} 460 1350 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 1630 0 0 {name=CWEMT
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 0 1600 0 0 {name=l1000 lab=em_mt}
C {lab_pin.sym} 0 1660 0 0 {name=l1001 lab=vss}
T {emitter wire, equal on all four pairs} -60 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 1630 0 0 {name=CWEML
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 260 1600 0 0 {name=l1002 lab=em_ml}
C {lab_pin.sym} 260 1660 0 0 {name=l1003 lab=vss}
T {emitter wire, equal on all four pairs} 200 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 1630 0 0 {name=CWEST
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 520 1600 0 0 {name=l1004 lab=em_st}
C {lab_pin.sym} 520 1660 0 0 {name=l1005 lab=vss}
T {emitter wire, equal on all four pairs} 460 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 780 1630 0 0 {name=CWESL
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l1006 lab=em_sl}
C {lab_pin.sym} 780 1660 0 0 {name=l1007 lab=vss}
T {emitter wire, equal on all four pairs} 720 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 1630 0 0 {name=CWRB
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 1040 1600 0 0 {name=l1008 lab=rst_b}
C {lab_pin.sym} 1040 1660 0 0 {name=l1009 lab=vss}
T {wire estimate} 980 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 1630 0 0 {name=CWRI
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1300 1600 0 0 {name=l1010 lab=rst_i}
C {lab_pin.sym} 1300 1660 0 0 {name=l1011 lab=vss}
T {wire to both reset gates} 1240 1680 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1900 0 0 {name=MDM
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 1870 0 0 {name=l1012 lab=m_n}
C {lab_pin.sym} 240 1900 0 0 {name=l1013 lab=vss}
C {lab_pin.sym} 280 1930 0 0 {name=l1014 lab=vss}
C {lab_pin.sym} 280 1900 0 0 {name=l1015 lab=vss}
T {off dummy of MRM: one-sided drain load gave a runt first period at slow, 2.75 GHz} 200 1950 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1900 0 0 {name=MDS
l=0.45u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 1870 0 0 {name=l1016 lab=out_n}
C {lab_pin.sym} 500 1900 0 0 {name=l1017 lab=vss}
C {lab_pin.sym} 540 1930 0 0 {name=l1018 lab=vss}
C {lab_pin.sym} 540 1900 0 0 {name=l1019 lab=vss}
T {off dummy of MRS, same drain load on both outputs} 460 1950 0 0 0.15 0.15 {layer=13}
