v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=out_p}
C {opin.sym} -400 120 0 0 {name=p4 lab=out_n}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ib}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {INPUT PAIR} 0 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l15 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {4 x npn13G2 a side: same load as a ring input} 40 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l22 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {LOADS AND LEVEL SHIFT} 0 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 150 -350 0 0 {name=RS w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -380 0 0 {name=l28 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 150 -320 0 0 {name=l29 sig_type=std_logic lab=top}
T {1.5 kohm: output common mode 0.24 V lower} 190 -410 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RP w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l32 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -120 0 0 {name=l33 sig_type=std_logic lab=out_p}
T {1.5 kohm: 0.24 V swing at 0.16 mA} 40 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 300 -150 0 0 {name=RN w=1e-6 l=5.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 0 {name=l36 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 -120 0 0 {name=l37 sig_type=std_logic lab=out_n}
T {TAIL} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MD l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 400 0 0 {name=l42 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 430 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {100 uA diode} 40 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MT l=0.5u w=13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=l48 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 430 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l50 sig_type=std_logic lab=vss}
T {0.16 mA tail (13/8 of the diode): fits a 0.27 V tail node} 340 340 0 0 0.25 0.25 {}
T {WIRES} 0 630 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=CWOP
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 0 720 0 0 {name=l51 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 780 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 750 0 0 {name=CWON
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 200 720 0 0 {name=l53 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 200 780 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=CWT
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 400 720 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 780 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 750 0 0 {name=CWS
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 600 720 0 0 {name=l57 sig_type=std_logic lab=top}
C {lab_pin.sym} 600 780 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=CWIB
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 800 720 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 780 0 0 {name=l60 sig_type=std_logic lab=vss}
