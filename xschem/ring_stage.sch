v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ff_p}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ff_n}
C {opin.sym} -400 160 0 0 {name=p5 lab=out_p}
C {opin.sym} -400 200 0 0 {name=p6 lab=out_n}
C {ipin.sym} -400 240 0 0 {name=p7 lab=b14}
C {ipin.sym} -400 280 0 0 {name=p8 lab=b13}
C {ipin.sym} -400 320 0 0 {name=p9 lab=b12}
C {ipin.sym} -400 360 0 0 {name=p10 lab=b11}
C {ipin.sym} -400 400 0 0 {name=p11 lab=b10}
C {ipin.sym} -400 440 0 0 {name=p12 lab=b9}
C {ipin.sym} -400 480 0 0 {name=p13 lab=b8}
C {ipin.sym} -400 520 0 0 {name=p14 lab=b7}
C {ipin.sym} -400 560 0 0 {name=p15 lab=b6}
C {ipin.sym} -400 600 0 0 {name=p16 lab=b5}
C {ipin.sym} -400 640 0 0 {name=p17 lab=b4}
C {ipin.sym} -400 680 0 0 {name=p18 lab=b3}
C {ipin.sym} -400 720 0 0 {name=p19 lab=b2}
C {ipin.sym} -400 760 0 0 {name=p20 lab=b1}
C {ipin.sym} -400 800 0 0 {name=p21 lab=b0}
C {ipin.sym} -400 840 0 0 {name=p22 lab=d7}
C {ipin.sym} -400 880 0 0 {name=p23 lab=d6}
C {ipin.sym} -400 920 0 0 {name=p24 lab=d5}
C {ipin.sym} -400 960 0 0 {name=p25 lab=d4}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=d3}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=d2}
C {ipin.sym} -400 1080 0 0 {name=p28 lab=d1}
C {ipin.sym} -400 1120 0 0 {name=p29 lab=d0}
C {ipin.sym} -400 1160 0 0 {name=p30 lab=ib}
C {iopin.sym} -400 1200 0 0 {name=p31 lab=vcc}
C {iopin.sym} -400 1240 0 0 {name=p32 lab=vdd}
C {iopin.sym} -400 1280 0 0 {name=p33 lab=vss}
T {MAIN AND FEED-FORWARD PAIRS} 0 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l41 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l42 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l43 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 20 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {4 x npn13G2 a side: HBT mismatch} 40 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l47 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l48 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 0 {name=l49 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 320 0 0 0 {name=l50 sig_type=std_logic lab=vss}
T {4 x npn13G2 a side: HBT mismatch} 340 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QC[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l53 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l54 sig_type=std_logic lab=ff_p}
C {lab_pin.sym} 620 30 0 0 {name=l55 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 620 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {same as main pair: delay interpolation} 640 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QD[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l59 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l60 sig_type=std_logic lab=ff_n}
C {lab_pin.sym} 920 30 0 0 {name=l61 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 920 0 0 0 {name=l62 sig_type=std_logic lab=vss}
T {same as main pair: delay interpolation} 940 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 0 -150 0 0 {name=RP w=1e-6 l=34e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -180 0 0 {name=l65 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 -120 0 0 {name=l66 sig_type=std_logic lab=out_p}
T {250 ohm: 0.25 V swing at 1.4 mA} 40 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/rsil.sym} 300 -150 0 0 {name=RN w=1e-6 l=34e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -180 0 0 {name=l69 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 -120 0 0 {name=l70 sig_type=std_logic lab=out_n}
T {250 ohm: 0.25 V swing at 1.4 mA} 340 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CFP model=cap_cmim w=3.41e-6 l=3.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l73 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 -120 0 0 {name=l74 sig_type=std_logic lab=vss}
T {fixed load: sets the top band} 640 -210 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=CFN model=cap_cmim w=3.41e-6 l=3.41e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l77 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 900 -120 0 0 {name=l78 sig_type=std_logic lab=vss}
T {fixed load: sets the top band} 940 -210 0 0 0.25 0.25 {}
T {BAND BANK} 0 220 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CBP0 model=cap_cmim w=3.51e-6 l=3.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l82 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 430 0 0 {name=l83 sig_type=std_logic lab=plate_p0}
T {unit 0: 9.4% of the load before it} 40 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 550 0 0 {name=CBN0 model=cap_cmim w=3.51e-6 l=3.51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l86 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 0 580 0 0 {name=l87 sig_type=std_logic lab=plate_n0}
T {unit 0: 9.4% of the load before it} 40 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MB0 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l90 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} -20 700 0 0 {name=l91 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 730 0 0 {name=l92 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 20 700 0 0 {name=l93 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 40 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 850 0 0 {name=RBP0 w=0.5e-6 l=35.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 0 {name=l96 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 0 880 0 0 {name=l97 sig_type=std_logic lab=vss}
T {105 kohm: plate settles in 2 ns, far above the reactance of the unit} 40 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RBN0 w=0.5e-6 l=35.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l100 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 0 1030 0 0 {name=l101 sig_type=std_logic lab=vss}
T {105 kohm: plate settles in 2 ns, far above the reactance of the unit} 40 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CBP1 model=cap_cmim w=3.67e-6 l=3.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l104 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 300 430 0 0 {name=l105 sig_type=std_logic lab=plate_p1}
T {unit 1: 9.4% of the load before it} 340 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 550 0 0 {name=CBN1 model=cap_cmim w=3.67e-6 l=3.67e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 520 0 0 {name=l108 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 580 0 0 {name=l109 sig_type=std_logic lab=plate_n1}
T {unit 1: 9.4% of the load before it} 340 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MB1 l=0.13u w=1.22u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l112 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 280 700 0 0 {name=l113 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 730 0 0 {name=l114 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 320 700 0 0 {name=l115 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 340 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 850 0 0 {name=RBP1 w=0.5e-6 l=32.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 820 0 0 {name=l118 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 300 880 0 0 {name=l119 sig_type=std_logic lab=vss}
T {96 kohm: plate settles in 2 ns, far above the reactance of the unit} 340 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=RBN1 w=0.5e-6 l=32.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l122 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 300 1030 0 0 {name=l123 sig_type=std_logic lab=vss}
T {96 kohm: plate settles in 2 ns, far above the reactance of the unit} 340 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBP2 model=cap_cmim w=3.84e-6 l=3.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l126 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 430 0 0 {name=l127 sig_type=std_logic lab=plate_p2}
T {unit 2: 9.4% of the load before it} 640 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 600 550 0 0 {name=CBN2 model=cap_cmim w=3.84e-6 l=3.84e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l130 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 600 580 0 0 {name=l131 sig_type=std_logic lab=plate_n2}
T {unit 2: 9.4% of the load before it} 640 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MB2 l=0.13u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l134 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 580 700 0 0 {name=l135 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 730 0 0 {name=l136 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 620 700 0 0 {name=l137 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 640 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 850 0 0 {name=RBP2 w=0.5e-6 l=29.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 820 0 0 {name=l140 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 600 880 0 0 {name=l141 sig_type=std_logic lab=vss}
T {88 kohm: plate settles in 2 ns, far above the reactance of the unit} 640 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=RBN2 w=0.5e-6 l=29.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l144 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 600 1030 0 0 {name=l145 sig_type=std_logic lab=vss}
T {88 kohm: plate settles in 2 ns, far above the reactance of the unit} 640 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CBP3 model=cap_cmim w=4.02e-6 l=4.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l148 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 900 430 0 0 {name=l149 sig_type=std_logic lab=plate_p3}
T {unit 3: 9.4% of the load before it} 940 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 900 550 0 0 {name=CBN3 model=cap_cmim w=4.02e-6 l=4.02e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l152 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 900 580 0 0 {name=l153 sig_type=std_logic lab=plate_n3}
T {unit 3: 9.4% of the load before it} 940 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MB3 l=0.13u w=1.46u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l156 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 880 700 0 0 {name=l157 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 730 0 0 {name=l158 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 920 700 0 0 {name=l159 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 940 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 850 0 0 {name=RBP3 w=0.5e-6 l=27.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 820 0 0 {name=l162 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 900 880 0 0 {name=l163 sig_type=std_logic lab=vss}
T {80 kohm: plate settles in 2 ns, far above the reactance of the unit} 940 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=RBN3 w=0.5e-6 l=27.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l166 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 900 1030 0 0 {name=l167 sig_type=std_logic lab=vss}
T {80 kohm: plate settles in 2 ns, far above the reactance of the unit} 940 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CBP4 model=cap_cmim w=4.21e-6 l=4.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l170 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1200 430 0 0 {name=l171 sig_type=std_logic lab=plate_p4}
T {unit 4: 9.4% of the load before it} 1240 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1200 550 0 0 {name=CBN4 model=cap_cmim w=4.21e-6 l=4.21e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 520 0 0 {name=l174 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1200 580 0 0 {name=l175 sig_type=std_logic lab=plate_n4}
T {unit 4: 9.4% of the load before it} 1240 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MB4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l178 sig_type=std_logic lab=plate_p4}
C {lab_pin.sym} 1180 700 0 0 {name=l179 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 730 0 0 {name=l180 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 1220 700 0 0 {name=l181 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 1240 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 850 0 0 {name=RBP4 w=0.5e-6 l=24.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 820 0 0 {name=l184 sig_type=std_logic lab=plate_p4}
C {lab_pin.sym} 1200 880 0 0 {name=l185 sig_type=std_logic lab=vss}
T {73 kohm: plate settles in 2 ns, far above the reactance of the unit} 1240 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1200 1000 0 0 {name=RBN4 w=0.5e-6 l=24.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l188 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 1200 1030 0 0 {name=l189 sig_type=std_logic lab=vss}
T {73 kohm: plate settles in 2 ns, far above the reactance of the unit} 1240 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CBP5 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l192 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1500 430 0 0 {name=l193 sig_type=std_logic lab=plate_p5}
T {unit 5: 9.4% of the load before it} 1540 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 550 0 0 {name=CBN5 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 520 0 0 {name=l196 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1500 580 0 0 {name=l197 sig_type=std_logic lab=plate_n5}
T {unit 5: 9.4% of the load before it} 1540 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MB5 l=0.13u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l200 sig_type=std_logic lab=plate_p5}
C {lab_pin.sym} 1480 700 0 0 {name=l201 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1520 730 0 0 {name=l202 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 1520 700 0 0 {name=l203 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 1540 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 850 0 0 {name=RBP5 w=0.5e-6 l=22.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 820 0 0 {name=l206 sig_type=std_logic lab=plate_p5}
C {lab_pin.sym} 1500 880 0 0 {name=l207 sig_type=std_logic lab=vss}
T {67 kohm: plate settles in 2 ns, far above the reactance of the unit} 1540 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1500 1000 0 0 {name=RBN5 w=0.5e-6 l=22.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l210 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 1500 1030 0 0 {name=l211 sig_type=std_logic lab=vss}
T {67 kohm: plate settles in 2 ns, far above the reactance of the unit} 1540 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CBP6 model=cap_cmim w=4.61e-6 l=4.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l214 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1800 430 0 0 {name=l215 sig_type=std_logic lab=plate_p6}
T {unit 6: 9.4% of the load before it} 1840 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1800 550 0 0 {name=CBN6 model=cap_cmim w=4.61e-6 l=4.61e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 520 0 0 {name=l218 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1800 580 0 0 {name=l219 sig_type=std_logic lab=plate_n6}
T {unit 6: 9.4% of the load before it} 1840 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MB6 l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l222 sig_type=std_logic lab=plate_p6}
C {lab_pin.sym} 1780 700 0 0 {name=l223 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1820 730 0 0 {name=l224 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 1820 700 0 0 {name=l225 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 1840 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1800 850 0 0 {name=RBP6 w=0.5e-6 l=20.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 820 0 0 {name=l228 sig_type=std_logic lab=plate_p6}
C {lab_pin.sym} 1800 880 0 0 {name=l229 sig_type=std_logic lab=vss}
T {61 kohm: plate settles in 2 ns, far above the reactance of the unit} 1840 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 1800 1000 0 0 {name=RBN6 w=0.5e-6 l=20.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l232 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 1800 1030 0 0 {name=l233 sig_type=std_logic lab=vss}
T {61 kohm: plate settles in 2 ns, far above the reactance of the unit} 1840 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CBP7 model=cap_cmim w=4.82e-6 l=4.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l236 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2100 430 0 0 {name=l237 sig_type=std_logic lab=plate_p7}
T {unit 7: 9.4% of the load before it} 2140 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 550 0 0 {name=CBN7 model=cap_cmim w=4.82e-6 l=4.82e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 520 0 0 {name=l240 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2100 580 0 0 {name=l241 sig_type=std_logic lab=plate_n7}
T {unit 7: 9.4% of the load before it} 2140 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MB7 l=0.13u w=2.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l244 sig_type=std_logic lab=plate_p7}
C {lab_pin.sym} 2080 700 0 0 {name=l245 sig_type=std_logic lab=b7}
C {lab_pin.sym} 2120 730 0 0 {name=l246 sig_type=std_logic lab=plate_n7}
C {lab_pin.sym} 2120 700 0 0 {name=l247 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 2140 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2100 850 0 0 {name=RBP7 w=0.5e-6 l=19e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 820 0 0 {name=l250 sig_type=std_logic lab=plate_p7}
C {lab_pin.sym} 2100 880 0 0 {name=l251 sig_type=std_logic lab=vss}
T {56 kohm: plate settles in 2 ns, far above the reactance of the unit} 2140 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2100 1000 0 0 {name=RBN7 w=0.5e-6 l=19e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l254 sig_type=std_logic lab=plate_n7}
C {lab_pin.sym} 2100 1030 0 0 {name=l255 sig_type=std_logic lab=vss}
T {56 kohm: plate settles in 2 ns, far above the reactance of the unit} 2140 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CBP8 model=cap_cmim w=5.04e-6 l=5.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l258 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2400 430 0 0 {name=l259 sig_type=std_logic lab=plate_p8}
T {unit 8: 9.4% of the load before it} 2440 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 550 0 0 {name=CBN8 model=cap_cmim w=5.04e-6 l=5.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 520 0 0 {name=l262 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2400 580 0 0 {name=l263 sig_type=std_logic lab=plate_n8}
T {unit 8: 9.4% of the load before it} 2440 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MB8 l=0.13u w=2.29u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l266 sig_type=std_logic lab=plate_p8}
C {lab_pin.sym} 2380 700 0 0 {name=l267 sig_type=std_logic lab=b8}
C {lab_pin.sym} 2420 730 0 0 {name=l268 sig_type=std_logic lab=plate_n8}
C {lab_pin.sym} 2420 700 0 0 {name=l269 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 2440 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2400 850 0 0 {name=RBP8 w=0.5e-6 l=17.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 820 0 0 {name=l272 sig_type=std_logic lab=plate_p8}
C {lab_pin.sym} 2400 880 0 0 {name=l273 sig_type=std_logic lab=vss}
T {51 kohm: plate settles in 2 ns, far above the reactance of the unit} 2440 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2400 1000 0 0 {name=RBN8 w=0.5e-6 l=17.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l276 sig_type=std_logic lab=plate_n8}
C {lab_pin.sym} 2400 1030 0 0 {name=l277 sig_type=std_logic lab=vss}
T {51 kohm: plate settles in 2 ns, far above the reactance of the unit} 2440 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 400 0 0 {name=CBP9 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l280 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2700 430 0 0 {name=l281 sig_type=std_logic lab=plate_p9}
T {unit 9: 9.4% of the load before it} 2740 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2700 550 0 0 {name=CBN9 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 520 0 0 {name=l284 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2700 580 0 0 {name=l285 sig_type=std_logic lab=plate_n9}
T {unit 9: 9.4% of the load before it} 2740 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MB9 l=0.13u w=2.51u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l288 sig_type=std_logic lab=plate_p9}
C {lab_pin.sym} 2680 700 0 0 {name=l289 sig_type=std_logic lab=b9}
C {lab_pin.sym} 2720 730 0 0 {name=l290 sig_type=std_logic lab=plate_n9}
C {lab_pin.sym} 2720 700 0 0 {name=l291 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 2740 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2700 850 0 0 {name=RBP9 w=0.5e-6 l=15.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 820 0 0 {name=l294 sig_type=std_logic lab=plate_p9}
C {lab_pin.sym} 2700 880 0 0 {name=l295 sig_type=std_logic lab=vss}
T {47 kohm: plate settles in 2 ns, far above the reactance of the unit} 2740 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 2700 1000 0 0 {name=RBN9 w=0.5e-6 l=15.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 970 0 0 {name=l298 sig_type=std_logic lab=plate_n9}
C {lab_pin.sym} 2700 1030 0 0 {name=l299 sig_type=std_logic lab=vss}
T {47 kohm: plate settles in 2 ns, far above the reactance of the unit} 2740 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CBP10 model=cap_cmim w=5.52e-6 l=5.52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l302 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3000 430 0 0 {name=l303 sig_type=std_logic lab=plate_p10}
T {unit 10: 9.4% of the load before it} 3040 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3000 550 0 0 {name=CBN10 model=cap_cmim w=5.52e-6 l=5.52e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 520 0 0 {name=l306 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3000 580 0 0 {name=l307 sig_type=std_logic lab=plate_n10}
T {unit 10: 9.4% of the load before it} 3040 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MB10 l=0.13u w=2.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l310 sig_type=std_logic lab=plate_p10}
C {lab_pin.sym} 2980 700 0 0 {name=l311 sig_type=std_logic lab=b10}
C {lab_pin.sym} 3020 730 0 0 {name=l312 sig_type=std_logic lab=plate_n10}
C {lab_pin.sym} 3020 700 0 0 {name=l313 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 3040 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 850 0 0 {name=RBP10 w=0.5e-6 l=14.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 820 0 0 {name=l316 sig_type=std_logic lab=plate_p10}
C {lab_pin.sym} 3000 880 0 0 {name=l317 sig_type=std_logic lab=vss}
T {43 kohm: plate settles in 2 ns, far above the reactance of the unit} 3040 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3000 1000 0 0 {name=RBN10 w=0.5e-6 l=14.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l320 sig_type=std_logic lab=plate_n10}
C {lab_pin.sym} 3000 1030 0 0 {name=l321 sig_type=std_logic lab=vss}
T {43 kohm: plate settles in 2 ns, far above the reactance of the unit} 3040 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3300 400 0 0 {name=CBP11 model=cap_cmim w=5.78e-6 l=5.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l324 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3300 430 0 0 {name=l325 sig_type=std_logic lab=plate_p11}
T {unit 11: 9.4% of the load before it} 3340 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3300 550 0 0 {name=CBN11 model=cap_cmim w=5.78e-6 l=5.78e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 520 0 0 {name=l328 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3300 580 0 0 {name=l329 sig_type=std_logic lab=plate_n11}
T {unit 11: 9.4% of the load before it} 3340 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MB11 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 0 {name=l332 sig_type=std_logic lab=plate_p11}
C {lab_pin.sym} 3280 700 0 0 {name=l333 sig_type=std_logic lab=b11}
C {lab_pin.sym} 3320 730 0 0 {name=l334 sig_type=std_logic lab=plate_n11}
C {lab_pin.sym} 3320 700 0 0 {name=l335 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 3340 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3300 850 0 0 {name=RBP11 w=0.5e-6 l=13.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 820 0 0 {name=l338 sig_type=std_logic lab=plate_p11}
C {lab_pin.sym} 3300 880 0 0 {name=l339 sig_type=std_logic lab=vss}
T {39 kohm: plate settles in 2 ns, far above the reactance of the unit} 3340 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3300 1000 0 0 {name=RBN11 w=0.5e-6 l=13.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 970 0 0 {name=l342 sig_type=std_logic lab=plate_n11}
C {lab_pin.sym} 3300 1030 0 0 {name=l343 sig_type=std_logic lab=vss}
T {39 kohm: plate settles in 2 ns, far above the reactance of the unit} 3340 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CBP12 model=cap_cmim w=6.05e-6 l=6.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l346 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3600 430 0 0 {name=l347 sig_type=std_logic lab=plate_p12}
T {unit 12: 9.4% of the load before it} 3640 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3600 550 0 0 {name=CBN12 model=cap_cmim w=6.05e-6 l=6.05e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 520 0 0 {name=l350 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3600 580 0 0 {name=l351 sig_type=std_logic lab=plate_n12}
T {unit 12: 9.4% of the load before it} 3640 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MB12 l=0.13u w=3.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l354 sig_type=std_logic lab=plate_p12}
C {lab_pin.sym} 3580 700 0 0 {name=l355 sig_type=std_logic lab=b12}
C {lab_pin.sym} 3620 730 0 0 {name=l356 sig_type=std_logic lab=plate_n12}
C {lab_pin.sym} 3620 700 0 0 {name=l357 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 3640 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3600 850 0 0 {name=RBP12 w=0.5e-6 l=12.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 820 0 0 {name=l360 sig_type=std_logic lab=plate_p12}
C {lab_pin.sym} 3600 880 0 0 {name=l361 sig_type=std_logic lab=vss}
T {36 kohm: plate settles in 2 ns, far above the reactance of the unit} 3640 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3600 1000 0 0 {name=RBN12 w=0.5e-6 l=12.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 970 0 0 {name=l364 sig_type=std_logic lab=plate_n12}
C {lab_pin.sym} 3600 1030 0 0 {name=l365 sig_type=std_logic lab=vss}
T {36 kohm: plate settles in 2 ns, far above the reactance of the unit} 3640 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3900 400 0 0 {name=CBP13 model=cap_cmim w=6.33e-6 l=6.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l368 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3900 430 0 0 {name=l369 sig_type=std_logic lab=plate_p13}
T {unit 13: 9.4% of the load before it} 3940 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3900 550 0 0 {name=CBN13 model=cap_cmim w=6.33e-6 l=6.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 520 0 0 {name=l372 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3900 580 0 0 {name=l373 sig_type=std_logic lab=plate_n13}
T {unit 13: 9.4% of the load before it} 3940 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MB13 l=0.13u w=3.59u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 670 0 0 {name=l376 sig_type=std_logic lab=plate_p13}
C {lab_pin.sym} 3880 700 0 0 {name=l377 sig_type=std_logic lab=b13}
C {lab_pin.sym} 3920 730 0 0 {name=l378 sig_type=std_logic lab=plate_n13}
C {lab_pin.sym} 3920 700 0 0 {name=l379 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 3940 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3900 850 0 0 {name=RBP13 w=0.5e-6 l=11.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 820 0 0 {name=l382 sig_type=std_logic lab=plate_p13}
C {lab_pin.sym} 3900 880 0 0 {name=l383 sig_type=std_logic lab=vss}
T {33 kohm: plate settles in 2 ns, far above the reactance of the unit} 3940 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 3900 1000 0 0 {name=RBN13 w=0.5e-6 l=11.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 970 0 0 {name=l386 sig_type=std_logic lab=plate_n13}
C {lab_pin.sym} 3900 1030 0 0 {name=l387 sig_type=std_logic lab=vss}
T {33 kohm: plate settles in 2 ns, far above the reactance of the unit} 3940 940 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4200 400 0 0 {name=CBP14 model=cap_cmim w=6.62e-6 l=6.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l390 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4200 430 0 0 {name=l391 sig_type=std_logic lab=plate_p14}
T {unit 14: 9.4% of the load before it} 4240 340 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 4200 550 0 0 {name=CBN14 model=cap_cmim w=6.62e-6 l=6.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 520 0 0 {name=l394 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4200 580 0 0 {name=l395 sig_type=std_logic lab=plate_n14}
T {unit 14: 9.4% of the load before it} 4240 490 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=MB14 l=0.13u w=3.93u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l398 sig_type=std_logic lab=plate_p14}
C {lab_pin.sym} 4180 700 0 0 {name=l399 sig_type=std_logic lab=b14}
C {lab_pin.sym} 4220 730 0 0 {name=l400 sig_type=std_logic lab=plate_n14}
C {lab_pin.sym} 4220 700 0 0 {name=l401 sig_type=std_logic lab=vss}
T {series switch, width in step with its unit: same Ron x C in every unit} 4240 640 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 4200 850 0 0 {name=RBP14 w=0.5e-6 l=10.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 820 0 0 {name=l404 sig_type=std_logic lab=plate_p14}
C {lab_pin.sym} 4200 880 0 0 {name=l405 sig_type=std_logic lab=vss}
T {30 kohm: plate settles in 2 ns, far above the reactance of the unit} 4240 790 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 4200 1000 0 0 {name=RBN14 w=0.5e-6 l=10.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 970 0 0 {name=l408 sig_type=std_logic lab=plate_n14}
C {lab_pin.sym} 4200 1030 0 0 {name=l409 sig_type=std_logic lab=vss}
T {30 kohm: plate settles in 2 ns, far above the reactance of the unit} 4240 940 0 0 0.25 0.25 {}
T {TAIL AND DAC} 0 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MD l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l413 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 1600 0 0 {name=l414 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1630 0 0 {name=l415 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l416 sig_type=std_logic lab=vss}
T {100 uA diode, short L: small gate load, fast bias start} 40 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MT l=0.5u w=173u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l419 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 280 1600 0 0 {name=l420 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 1630 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l422 sig_type=std_logic lab=vss}
T {fixed 1.27 mA, low overdrive: fits a 0.27 V tail} 340 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=RR1 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l425 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1330 0 0 {name=l426 sig_type=std_logic lab=steer_ref}
T {28 kohm: mid-rail reference for the steering pairs} 40 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=RR2 w=1e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 0 {name=l429 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 300 1330 0 0 {name=l430 sig_type=std_logic lab=vss}
T {28 kohm, equal to RR1: VDD / 2} 340 1240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MS0 l=1u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l433 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 580 1600 0 0 {name=l434 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1630 0 0 {name=l435 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1600 0 0 {name=l436 sig_type=std_logic lab=vss}
T {bit 0: 1 equal fingers, one unit each} 640 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l439 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 580 1800 0 0 {name=l440 sig_type=std_logic lab=d0}
C {lab_pin.sym} 620 1830 0 0 {name=l441 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 620 1800 0 0 {name=l442 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 640 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1800 0 0 {name=MM0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 1770 0 0 {name=l445 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 730 1800 0 0 {name=l446 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 770 1830 0 0 {name=l447 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 770 1800 0 0 {name=l448 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 790 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MS1 l=1u w=0.32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 0 {name=l451 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 880 1600 0 0 {name=l452 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1630 0 0 {name=l453 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1600 0 0 {name=l454 sig_type=std_logic lab=vss}
T {bit 1: 2 equal fingers, one unit each} 940 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=MF1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l457 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 880 1800 0 0 {name=l458 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 1830 0 0 {name=l459 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 920 1800 0 0 {name=l460 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 940 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1800 0 0 {name=MM1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1770 0 0 {name=l463 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1030 1800 0 0 {name=l464 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 1070 1830 0 0 {name=l465 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 1070 1800 0 0 {name=l466 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 1090 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MS2 l=1u w=0.64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l469 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 1180 1600 0 0 {name=l470 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 1630 0 0 {name=l471 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l472 sig_type=std_logic lab=vss}
T {bit 2: 4 equal fingers, one unit each} 1240 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MF2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l475 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1180 1800 0 0 {name=l476 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 1830 0 0 {name=l477 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 1220 1800 0 0 {name=l478 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 1240 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 1800 0 0 {name=MM2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1770 0 0 {name=l481 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1330 1800 0 0 {name=l482 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 1370 1830 0 0 {name=l483 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 1370 1800 0 0 {name=l484 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 1390 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1600 0 0 {name=MS3 l=1u w=1.28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 0 {name=l487 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 1480 1600 0 0 {name=l488 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 1630 0 0 {name=l489 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l490 sig_type=std_logic lab=vss}
T {bit 3: 8 equal fingers, one unit each} 1540 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1800 0 0 {name=MF3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 0 {name=l493 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1480 1800 0 0 {name=l494 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1520 1830 0 0 {name=l495 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 1520 1800 0 0 {name=l496 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 1540 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 1800 0 0 {name=MM3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 1770 0 0 {name=l499 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1630 1800 0 0 {name=l500 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 1670 1830 0 0 {name=l501 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 1670 1800 0 0 {name=l502 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 1690 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MS4 l=1u w=2.56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 0 {name=l505 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1780 1600 0 0 {name=l506 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1630 0 0 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1600 0 0 {name=l508 sig_type=std_logic lab=vss}
T {bit 4: 16 equal fingers, one unit each} 1840 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MF4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 0 {name=l511 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1780 1800 0 0 {name=l512 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1820 1830 0 0 {name=l513 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1820 1800 0 0 {name=l514 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 1840 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 1800 0 0 {name=MM4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 1770 0 0 {name=l517 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1930 1800 0 0 {name=l518 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 1970 1830 0 0 {name=l519 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1970 1800 0 0 {name=l520 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 1990 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1600 0 0 {name=MS5 l=1u w=5.12u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l523 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 2080 1600 0 0 {name=l524 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 1630 0 0 {name=l525 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1600 0 0 {name=l526 sig_type=std_logic lab=vss}
T {bit 5: 32 equal fingers, one unit each} 2140 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MF5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 0 {name=l529 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 2080 1800 0 0 {name=l530 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2120 1830 0 0 {name=l531 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 2120 1800 0 0 {name=l532 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 2140 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 1800 0 0 {name=MM5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1770 0 0 {name=l535 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 2230 1800 0 0 {name=l536 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 2270 1830 0 0 {name=l537 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 2270 1800 0 0 {name=l538 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 2290 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MS6 l=1u w=10.24u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l541 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 2380 1600 0 0 {name=l542 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 1630 0 0 {name=l543 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1600 0 0 {name=l544 sig_type=std_logic lab=vss}
T {bit 6: 64 equal fingers, one unit each} 2440 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MF6 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 0 {name=l547 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 2380 1800 0 0 {name=l548 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2420 1830 0 0 {name=l549 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 2420 1800 0 0 {name=l550 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 2440 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 1800 0 0 {name=MM6 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 1770 0 0 {name=l553 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 2530 1800 0 0 {name=l554 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 2570 1830 0 0 {name=l555 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 2570 1800 0 0 {name=l556 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 2590 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1600 0 0 {name=MS7 l=1u w=20.48u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 0 {name=l559 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2680 1600 0 0 {name=l560 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2720 1630 0 0 {name=l561 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 1600 0 0 {name=l562 sig_type=std_logic lab=vss}
T {bit 7: 128 equal fingers, one unit each} 2740 1540 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1800 0 0 {name=MF7 l=0.13u w=19.2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1770 0 0 {name=l565 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 2680 1800 0 0 {name=l566 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2720 1830 0 0 {name=l567 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2720 1800 0 0 {name=l568 sig_type=std_logic lab=vss}
T {steer to feed-forward pair, one finger a unit} 2740 1740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 1800 0 0 {name=MM7 l=0.13u w=19.2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 1770 0 0 {name=l571 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 2830 1800 0 0 {name=l572 sig_type=std_logic lab=steer_ref}
C {lab_pin.sym} 2870 1830 0 0 {name=l573 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2870 1800 0 0 {name=l574 sig_type=std_logic lab=vss}
T {steer to main pair, one finger a unit} 2890 1740 0 0 0.25 0.25 {}
