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
C {ipin.sym} -400 1160 0 0 {name=p30 lab=dn7}
C {ipin.sym} -400 1200 0 0 {name=p31 lab=dn6}
C {ipin.sym} -400 1240 0 0 {name=p32 lab=dn5}
C {ipin.sym} -400 1280 0 0 {name=p33 lab=dn4}
C {ipin.sym} -400 1320 0 0 {name=p34 lab=dn3}
C {ipin.sym} -400 1360 0 0 {name=p35 lab=dn2}
C {ipin.sym} -400 1400 0 0 {name=p36 lab=dn1}
C {ipin.sym} -400 1440 0 0 {name=p37 lab=dn0}
C {ipin.sym} -400 1480 0 0 {name=p38 lab=ib}
C {iopin.sym} -400 1520 0 0 {name=p39 lab=vcc}
C {iopin.sym} -400 1560 0 0 {name=p40 lab=vdd}
C {iopin.sym} -400 1600 0 0 {name=p41 lab=vss}
T {Written by scripts/make_ring_stage.py: change the script, not this sheet} -400 -120 0 0 0.25 0.25 {}
T {MAIN AND FEED-FORWARD PAIRS} 0 -300 0 0 0.25 0.25 {}
T {4 x npn13G2 a side in every pair: the kit's HBT mismatch does not shrink with area} 0 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QA[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QB[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QC[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ff_p}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QD[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=ff_n}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {250 ohm rsil loads: 0.35 V swing at 1.40 mA (typ)} 1200 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 -150 0 0 {name=RP w=1e-6 l=34e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -180 0 0 {name=l17 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 -120 0 0 {name=l18 sig_type=std_logic lab=out_p}
C {sg13g2_pr/rsil.sym} 1500 -150 0 0 {name=RN w=1e-6 l=34e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l19 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 -120 0 0 {name=l20 sig_type=std_logic lab=out_n}
T {ring node wire with its fan-out, 20 fF a side: with the pairs and the off units it sets the top band} 1800 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 -150 0 0 {name=CWP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1800 -180 0 0 {name=l21 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1800 -120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -150 0 0 {name=CWN
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2100 -180 0 0 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2100 -120 0 0 {name=l24 sig_type=std_logic lab=vss}
T {BAND BANK} 0 220 0 0 0.25 0.25 {}
T {unit k: MIM pair with one series switch, in when bk is high; areas grow about 6.6% a unit so that each adds about 9% to the period already switched in} 0 250 0 0 0.2 0.2 {}
T {switch width in step with the unit area (same Ron x C); rhigh to VSS settles each plate in 2 ns; 1 fF of wire on each plate} 0 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CBP0 model=cap_cmim w=3.96e-6 l=3.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=plate_p0}
C {sg13g2_pr/cap_cmim.sym} 0 550 0 0 {name=CBN0 model=cap_cmim w=3.96e-6 l=3.96e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 520 0 0 {name=l27 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 0 580 0 0 {name=l28 sig_type=std_logic lab=plate_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MB0 l=0.13u w=1.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l29 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} -20 700 0 0 {name=l30 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 730 0 0 {name=l31 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 20 700 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 850 0 0 {name=RBP0 w=0.5e-6 l=28.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 820 0 0 {name=l33 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 0 880 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RBN0 w=0.5e-6 l=28.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l35 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 0 1030 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1150 0 0 {name=CWBP0
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 0 1120 0 0 {name=l37 sig_type=std_logic lab=plate_p0}
C {lab_pin.sym} 0 1180 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 120 1150 0 0 {name=CWBN0
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 120 1120 0 0 {name=l39 sig_type=std_logic lab=plate_n0}
C {lab_pin.sym} 120 1180 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 400 0 0 {name=CBP1 model=cap_cmim w=4.09e-6 l=4.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l41 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 300 430 0 0 {name=l42 sig_type=std_logic lab=plate_p1}
C {sg13g2_pr/cap_cmim.sym} 300 550 0 0 {name=CBN1 model=cap_cmim w=4.09e-6 l=4.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 520 0 0 {name=l43 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 580 0 0 {name=l44 sig_type=std_logic lab=plate_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MB1 l=0.13u w=1.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l45 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 280 700 0 0 {name=l46 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 730 0 0 {name=l47 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 320 700 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 300 850 0 0 {name=RBP1 w=0.5e-6 l=27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 820 0 0 {name=l49 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 300 880 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=RBN1 w=0.5e-6 l=27e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 970 0 0 {name=l51 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 300 1030 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1150 0 0 {name=CWBP1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 300 1120 0 0 {name=l53 sig_type=std_logic lab=plate_p1}
C {lab_pin.sym} 300 1180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1150 0 0 {name=CWBN1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 420 1120 0 0 {name=l55 sig_type=std_logic lab=plate_n1}
C {lab_pin.sym} 420 1180 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBP2 model=cap_cmim w=4.22e-6 l=4.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l57 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 600 430 0 0 {name=l58 sig_type=std_logic lab=plate_p2}
C {sg13g2_pr/cap_cmim.sym} 600 550 0 0 {name=CBN2 model=cap_cmim w=4.22e-6 l=4.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 520 0 0 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 600 580 0 0 {name=l60 sig_type=std_logic lab=plate_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MB2 l=0.13u w=1.62u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l61 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 580 700 0 0 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 620 730 0 0 {name=l63 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 620 700 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 850 0 0 {name=RBP2 w=0.5e-6 l=25.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 820 0 0 {name=l65 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 600 880 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=RBN2 w=0.5e-6 l=25.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 0 {name=l67 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 600 1030 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=CWBP2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 600 1120 0 0 {name=l69 sig_type=std_logic lab=plate_p2}
C {lab_pin.sym} 600 1180 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1150 0 0 {name=CWBN2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 720 1120 0 0 {name=l71 sig_type=std_logic lab=plate_n2}
C {lab_pin.sym} 720 1180 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 400 0 0 {name=CBP3 model=cap_cmim w=4.36e-6 l=4.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l73 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 900 430 0 0 {name=l74 sig_type=std_logic lab=plate_p3}
C {sg13g2_pr/cap_cmim.sym} 900 550 0 0 {name=CBN3 model=cap_cmim w=4.36e-6 l=4.36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 520 0 0 {name=l75 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 900 580 0 0 {name=l76 sig_type=std_logic lab=plate_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MB3 l=0.13u w=1.73u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l77 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 880 700 0 0 {name=l78 sig_type=std_logic lab=b3}
C {lab_pin.sym} 920 730 0 0 {name=l79 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 920 700 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 900 850 0 0 {name=RBP3 w=0.5e-6 l=23.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 820 0 0 {name=l81 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 900 880 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=RBN3 w=0.5e-6 l=23.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 970 0 0 {name=l83 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 900 1030 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1150 0 0 {name=CWBP3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 900 1120 0 0 {name=l85 sig_type=std_logic lab=plate_p3}
C {lab_pin.sym} 900 1180 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1020 1150 0 0 {name=CWBN3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1020 1120 0 0 {name=l87 sig_type=std_logic lab=plate_n3}
C {lab_pin.sym} 1020 1180 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=CBP4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l89 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1200 430 0 0 {name=l90 sig_type=std_logic lab=plate_p4}
C {sg13g2_pr/cap_cmim.sym} 1200 550 0 0 {name=CBN4 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 520 0 0 {name=l91 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1200 580 0 0 {name=l92 sig_type=std_logic lab=plate_n4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MB4 l=0.13u w=1.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l93 sig_type=std_logic lab=plate_p4}
C {lab_pin.sym} 1180 700 0 0 {name=l94 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1220 730 0 0 {name=l95 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 1220 700 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 850 0 0 {name=RBP4 w=0.5e-6 l=22.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 820 0 0 {name=l97 sig_type=std_logic lab=plate_p4}
C {lab_pin.sym} 1200 880 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 1000 0 0 {name=RBN4 w=0.5e-6 l=22.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 970 0 0 {name=l99 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 1200 1030 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1150 0 0 {name=CWBP4
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1200 1120 0 0 {name=l101 sig_type=std_logic lab=plate_p4}
C {lab_pin.sym} 1200 1180 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1320 1150 0 0 {name=CWBN4
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1320 1120 0 0 {name=l103 sig_type=std_logic lab=plate_n4}
C {lab_pin.sym} 1320 1180 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 400 0 0 {name=CBP5 model=cap_cmim w=4.64e-6 l=4.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l105 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1500 430 0 0 {name=l106 sig_type=std_logic lab=plate_p5}
C {sg13g2_pr/cap_cmim.sym} 1500 550 0 0 {name=CBN5 model=cap_cmim w=4.64e-6 l=4.64e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 520 0 0 {name=l107 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1500 580 0 0 {name=l108 sig_type=std_logic lab=plate_n5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MB5 l=0.13u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l109 sig_type=std_logic lab=plate_p5}
C {lab_pin.sym} 1480 700 0 0 {name=l110 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1520 730 0 0 {name=l111 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 1520 700 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 850 0 0 {name=RBP5 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 820 0 0 {name=l113 sig_type=std_logic lab=plate_p5}
C {lab_pin.sym} 1500 880 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 1000 0 0 {name=RBN5 w=0.5e-6 l=21e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 970 0 0 {name=l115 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 1500 1030 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1150 0 0 {name=CWBP5
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1500 1120 0 0 {name=l117 sig_type=std_logic lab=plate_p5}
C {lab_pin.sym} 1500 1180 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1620 1150 0 0 {name=CWBN5
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1620 1120 0 0 {name=l119 sig_type=std_logic lab=plate_n5}
C {lab_pin.sym} 1620 1180 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 400 0 0 {name=CBP6 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l121 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1800 430 0 0 {name=l122 sig_type=std_logic lab=plate_p6}
C {sg13g2_pr/cap_cmim.sym} 1800 550 0 0 {name=CBN6 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 520 0 0 {name=l123 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1800 580 0 0 {name=l124 sig_type=std_logic lab=plate_n6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MB6 l=0.13u w=2.09u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l125 sig_type=std_logic lab=plate_p6}
C {lab_pin.sym} 1780 700 0 0 {name=l126 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1820 730 0 0 {name=l127 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 1820 700 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 850 0 0 {name=RBP6 w=0.5e-6 l=19.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 820 0 0 {name=l129 sig_type=std_logic lab=plate_p6}
C {lab_pin.sym} 1800 880 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1800 1000 0 0 {name=RBN6 w=0.5e-6 l=19.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 970 0 0 {name=l131 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 1800 1030 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1150 0 0 {name=CWBP6
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1800 1120 0 0 {name=l133 sig_type=std_logic lab=plate_p6}
C {lab_pin.sym} 1800 1180 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1150 0 0 {name=CWBN6
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1920 1120 0 0 {name=l135 sig_type=std_logic lab=plate_n6}
C {lab_pin.sym} 1920 1180 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 400 0 0 {name=CBP7 model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 370 0 0 {name=l137 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2100 430 0 0 {name=l138 sig_type=std_logic lab=plate_p7}
C {sg13g2_pr/cap_cmim.sym} 2100 550 0 0 {name=CBN7 model=cap_cmim w=4.95e-6 l=4.95e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 520 0 0 {name=l139 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2100 580 0 0 {name=l140 sig_type=std_logic lab=plate_n7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MB7 l=0.13u w=2.23u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l141 sig_type=std_logic lab=plate_p7}
C {lab_pin.sym} 2080 700 0 0 {name=l142 sig_type=std_logic lab=b7}
C {lab_pin.sym} 2120 730 0 0 {name=l143 sig_type=std_logic lab=plate_n7}
C {lab_pin.sym} 2120 700 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2100 850 0 0 {name=RBP7 w=0.5e-6 l=18.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 820 0 0 {name=l145 sig_type=std_logic lab=plate_p7}
C {lab_pin.sym} 2100 880 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2100 1000 0 0 {name=RBN7 w=0.5e-6 l=18.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 970 0 0 {name=l147 sig_type=std_logic lab=plate_n7}
C {lab_pin.sym} 2100 1030 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1150 0 0 {name=CWBP7
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2100 1120 0 0 {name=l149 sig_type=std_logic lab=plate_p7}
C {lab_pin.sym} 2100 1180 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2220 1150 0 0 {name=CWBN7
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2220 1120 0 0 {name=l151 sig_type=std_logic lab=plate_n7}
C {lab_pin.sym} 2220 1180 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=CBP8 model=cap_cmim w=5.12e-6 l=5.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l153 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2400 430 0 0 {name=l154 sig_type=std_logic lab=plate_p8}
C {sg13g2_pr/cap_cmim.sym} 2400 550 0 0 {name=CBN8 model=cap_cmim w=5.12e-6 l=5.12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 520 0 0 {name=l155 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2400 580 0 0 {name=l156 sig_type=std_logic lab=plate_n8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=MB8 l=0.13u w=2.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 0 {name=l157 sig_type=std_logic lab=plate_p8}
C {lab_pin.sym} 2380 700 0 0 {name=l158 sig_type=std_logic lab=b8}
C {lab_pin.sym} 2420 730 0 0 {name=l159 sig_type=std_logic lab=plate_n8}
C {lab_pin.sym} 2420 700 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 850 0 0 {name=RBP8 w=0.5e-6 l=17.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 820 0 0 {name=l161 sig_type=std_logic lab=plate_p8}
C {lab_pin.sym} 2400 880 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 1000 0 0 {name=RBN8 w=0.5e-6 l=17.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 970 0 0 {name=l163 sig_type=std_logic lab=plate_n8}
C {lab_pin.sym} 2400 1030 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1150 0 0 {name=CWBP8
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2400 1120 0 0 {name=l165 sig_type=std_logic lab=plate_p8}
C {lab_pin.sym} 2400 1180 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2520 1150 0 0 {name=CWBN8
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2520 1120 0 0 {name=l167 sig_type=std_logic lab=plate_n8}
C {lab_pin.sym} 2520 1180 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 400 0 0 {name=CBP9 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 370 0 0 {name=l169 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2700 430 0 0 {name=l170 sig_type=std_logic lab=plate_p9}
C {sg13g2_pr/cap_cmim.sym} 2700 550 0 0 {name=CBN9 model=cap_cmim w=5.28e-6 l=5.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 520 0 0 {name=l171 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2700 580 0 0 {name=l172 sig_type=std_logic lab=plate_n9}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MB9 l=0.13u w=2.53u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 670 0 0 {name=l173 sig_type=std_logic lab=plate_p9}
C {lab_pin.sym} 2680 700 0 0 {name=l174 sig_type=std_logic lab=b9}
C {lab_pin.sym} 2720 730 0 0 {name=l175 sig_type=std_logic lab=plate_n9}
C {lab_pin.sym} 2720 700 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2700 850 0 0 {name=RBP9 w=0.5e-6 l=16.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 820 0 0 {name=l177 sig_type=std_logic lab=plate_p9}
C {lab_pin.sym} 2700 880 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2700 1000 0 0 {name=RBN9 w=0.5e-6 l=16.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 970 0 0 {name=l179 sig_type=std_logic lab=plate_n9}
C {lab_pin.sym} 2700 1030 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1150 0 0 {name=CWBP9
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2700 1120 0 0 {name=l181 sig_type=std_logic lab=plate_p9}
C {lab_pin.sym} 2700 1180 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2820 1150 0 0 {name=CWBN9
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2820 1120 0 0 {name=l183 sig_type=std_logic lab=plate_n9}
C {lab_pin.sym} 2820 1180 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3000 400 0 0 {name=CBP10 model=cap_cmim w=5.45e-6 l=5.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l185 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3000 430 0 0 {name=l186 sig_type=std_logic lab=plate_p10}
C {sg13g2_pr/cap_cmim.sym} 3000 550 0 0 {name=CBN10 model=cap_cmim w=5.45e-6 l=5.45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 520 0 0 {name=l187 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3000 580 0 0 {name=l188 sig_type=std_logic lab=plate_n10}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=MB10 l=0.13u w=2.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=l189 sig_type=std_logic lab=plate_p10}
C {lab_pin.sym} 2980 700 0 0 {name=l190 sig_type=std_logic lab=b10}
C {lab_pin.sym} 3020 730 0 0 {name=l191 sig_type=std_logic lab=plate_n10}
C {lab_pin.sym} 3020 700 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3000 850 0 0 {name=RBP10 w=0.5e-6 l=15.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 820 0 0 {name=l193 sig_type=std_logic lab=plate_p10}
C {lab_pin.sym} 3000 880 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3000 1000 0 0 {name=RBN10 w=0.5e-6 l=15.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 970 0 0 {name=l195 sig_type=std_logic lab=plate_n10}
C {lab_pin.sym} 3000 1030 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 1150 0 0 {name=CWBP10
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3000 1120 0 0 {name=l197 sig_type=std_logic lab=plate_p10}
C {lab_pin.sym} 3000 1180 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 1150 0 0 {name=CWBN10
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3120 1120 0 0 {name=l199 sig_type=std_logic lab=plate_n10}
C {lab_pin.sym} 3120 1180 0 0 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3300 400 0 0 {name=CBP11 model=cap_cmim w=5.63e-6 l=5.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 370 0 0 {name=l201 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3300 430 0 0 {name=l202 sig_type=std_logic lab=plate_p11}
C {sg13g2_pr/cap_cmim.sym} 3300 550 0 0 {name=CBN11 model=cap_cmim w=5.63e-6 l=5.63e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 520 0 0 {name=l203 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3300 580 0 0 {name=l204 sig_type=std_logic lab=plate_n11}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 700 0 0 {name=MB11 l=0.13u w=2.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 670 0 0 {name=l205 sig_type=std_logic lab=plate_p11}
C {lab_pin.sym} 3280 700 0 0 {name=l206 sig_type=std_logic lab=b11}
C {lab_pin.sym} 3320 730 0 0 {name=l207 sig_type=std_logic lab=plate_n11}
C {lab_pin.sym} 3320 700 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3300 850 0 0 {name=RBP11 w=0.5e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 820 0 0 {name=l209 sig_type=std_logic lab=plate_p11}
C {lab_pin.sym} 3300 880 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3300 1000 0 0 {name=RBN11 w=0.5e-6 l=14.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 970 0 0 {name=l211 sig_type=std_logic lab=plate_n11}
C {lab_pin.sym} 3300 1030 0 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 1150 0 0 {name=CWBP11
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3300 1120 0 0 {name=l213 sig_type=std_logic lab=plate_p11}
C {lab_pin.sym} 3300 1180 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3420 1150 0 0 {name=CWBN11
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3420 1120 0 0 {name=l215 sig_type=std_logic lab=plate_n11}
C {lab_pin.sym} 3420 1180 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 400 0 0 {name=CBP12 model=cap_cmim w=5.81e-6 l=5.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l217 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3600 430 0 0 {name=l218 sig_type=std_logic lab=plate_p12}
C {sg13g2_pr/cap_cmim.sym} 3600 550 0 0 {name=CBN12 model=cap_cmim w=5.81e-6 l=5.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 520 0 0 {name=l219 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3600 580 0 0 {name=l220 sig_type=std_logic lab=plate_n12}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=MB12 l=0.13u w=3.07u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l221 sig_type=std_logic lab=plate_p12}
C {lab_pin.sym} 3580 700 0 0 {name=l222 sig_type=std_logic lab=b12}
C {lab_pin.sym} 3620 730 0 0 {name=l223 sig_type=std_logic lab=plate_n12}
C {lab_pin.sym} 3620 700 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 850 0 0 {name=RBP12 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 820 0 0 {name=l225 sig_type=std_logic lab=plate_p12}
C {lab_pin.sym} 3600 880 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3600 1000 0 0 {name=RBN12 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 970 0 0 {name=l227 sig_type=std_logic lab=plate_n12}
C {lab_pin.sym} 3600 1030 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1150 0 0 {name=CWBP12
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3600 1120 0 0 {name=l229 sig_type=std_logic lab=plate_p12}
C {lab_pin.sym} 3600 1180 0 0 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3720 1150 0 0 {name=CWBN12
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3720 1120 0 0 {name=l231 sig_type=std_logic lab=plate_n12}
C {lab_pin.sym} 3720 1180 0 0 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 400 0 0 {name=CBP13 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 370 0 0 {name=l233 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 3900 430 0 0 {name=l234 sig_type=std_logic lab=plate_p13}
C {sg13g2_pr/cap_cmim.sym} 3900 550 0 0 {name=CBN13 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 520 0 0 {name=l235 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 3900 580 0 0 {name=l236 sig_type=std_logic lab=plate_n13}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 700 0 0 {name=MB13 l=0.13u w=3.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 670 0 0 {name=l237 sig_type=std_logic lab=plate_p13}
C {lab_pin.sym} 3880 700 0 0 {name=l238 sig_type=std_logic lab=b13}
C {lab_pin.sym} 3920 730 0 0 {name=l239 sig_type=std_logic lab=plate_n13}
C {lab_pin.sym} 3920 700 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3900 850 0 0 {name=RBP13 w=0.5e-6 l=12.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 820 0 0 {name=l241 sig_type=std_logic lab=plate_p13}
C {lab_pin.sym} 3900 880 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 3900 1000 0 0 {name=RBN13 w=0.5e-6 l=12.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3900 970 0 0 {name=l243 sig_type=std_logic lab=plate_n13}
C {lab_pin.sym} 3900 1030 0 0 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3900 1150 0 0 {name=CWBP13
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 3900 1120 0 0 {name=l245 sig_type=std_logic lab=plate_p13}
C {lab_pin.sym} 3900 1180 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4020 1150 0 0 {name=CWBN13
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 4020 1120 0 0 {name=l247 sig_type=std_logic lab=plate_n13}
C {lab_pin.sym} 4020 1180 0 0 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4200 400 0 0 {name=CBP14 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l249 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4200 430 0 0 {name=l250 sig_type=std_logic lab=plate_p14}
C {sg13g2_pr/cap_cmim.sym} 4200 550 0 0 {name=CBN14 model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 520 0 0 {name=l251 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 4200 580 0 0 {name=l252 sig_type=std_logic lab=plate_n14}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=MB14 l=0.13u w=3.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l253 sig_type=std_logic lab=plate_p14}
C {lab_pin.sym} 4180 700 0 0 {name=l254 sig_type=std_logic lab=b14}
C {lab_pin.sym} 4220 730 0 0 {name=l255 sig_type=std_logic lab=plate_n14}
C {lab_pin.sym} 4220 700 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 4200 850 0 0 {name=RBP14 w=0.5e-6 l=11.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 820 0 0 {name=l257 sig_type=std_logic lab=plate_p14}
C {lab_pin.sym} 4200 880 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 4200 1000 0 0 {name=RBN14 w=0.5e-6 l=11.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 970 0 0 {name=l259 sig_type=std_logic lab=plate_n14}
C {lab_pin.sym} 4200 1030 0 0 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4200 1150 0 0 {name=CWBP14
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 4200 1120 0 0 {name=l261 sig_type=std_logic lab=plate_p14}
C {lab_pin.sym} 4200 1180 0 0 {name=l262 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4320 1150 0 0 {name=CWBN14
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 4320 1120 0 0 {name=l263 sig_type=std_logic lab=plate_n14}
C {lab_pin.sym} 4320 1180 0 0 {name=l264 sig_type=std_logic lab=vss}
T {TAIL AND DAC} 0 1420 0 0 0.25 0.25 {}
T {ib diode at 100 uA, short L for a fast bias start; main tail 1.26 mA at typ; 3 fF on each tail, 5 fF on ib} 0 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MD l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l265 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 1600 0 0 {name=l266 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1630 0 0 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MT l=0.5u w=173u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l269 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 280 1600 0 0 {name=l270 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 1630 0 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l272 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=CWTM
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 600 1570 0 0 {name=l273 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 600 1630 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1600 0 0 {name=CWTF
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 750 1570 0 0 {name=l275 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 750 1630 0 0 {name=l276 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=CWIB
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 900 1570 0 0 {name=l277 sig_type=std_logic lab=ib}
C {lab_pin.sym} 900 1630 0 0 {name=l278 sig_type=std_logic lab=vss}
T {bit k: 2^k source fingers of 0.16/1.54 um, 134 uA in all at typ; 83 uA at slow and -40 C, 203 uA at fast, because the long sources follow the diode loosely} 0 1750 0 0 0.2 0.2 {}
T {steering switches of one 0.15 um finger a unit on complementary lines, so a unit sees the tail voltage whichever pair it feeds; 1 fF on each source} 0 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=MS0 l=1.54u w=0.16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l279 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} -20 1900 0 0 {name=l280 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1930 0 0 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1900 0 0 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MF0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l283 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} -20 2100 0 0 {name=l284 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 2130 0 0 {name=l285 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 20 2100 0 0 {name=l286 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 2100 0 0 {name=MM0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 2070 0 0 {name=l287 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 130 2100 0 0 {name=l288 sig_type=std_logic lab=dn0}
C {lab_pin.sym} 170 2130 0 0 {name=l289 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 170 2100 0 0 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2300 0 0 {name=CWD0
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 0 2270 0 0 {name=l291 sig_type=std_logic lab=dac_0}
C {lab_pin.sym} 0 2330 0 0 {name=l292 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1900 0 0 {name=MS1 l=1.54u w=0.32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l293 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 280 1900 0 0 {name=l294 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 1930 0 0 {name=l295 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1900 0 0 {name=l296 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MF1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2070 0 0 {name=l297 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 280 2100 0 0 {name=l298 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 2130 0 0 {name=l299 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 320 2100 0 0 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2100 0 0 {name=MM1 l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2070 0 0 {name=l301 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 430 2100 0 0 {name=l302 sig_type=std_logic lab=dn1}
C {lab_pin.sym} 470 2130 0 0 {name=l303 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 470 2100 0 0 {name=l304 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2300 0 0 {name=CWD1
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 300 2270 0 0 {name=l305 sig_type=std_logic lab=dac_1}
C {lab_pin.sym} 300 2330 0 0 {name=l306 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=MS2 l=1.54u w=0.64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l307 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 580 1900 0 0 {name=l308 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 1930 0 0 {name=l309 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1900 0 0 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MF2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l311 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 580 2100 0 0 {name=l312 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 2130 0 0 {name=l313 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 620 2100 0 0 {name=l314 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 2100 0 0 {name=MM2 l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 2070 0 0 {name=l315 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 730 2100 0 0 {name=l316 sig_type=std_logic lab=dn2}
C {lab_pin.sym} 770 2130 0 0 {name=l317 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 770 2100 0 0 {name=l318 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2300 0 0 {name=CWD2
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 600 2270 0 0 {name=l319 sig_type=std_logic lab=dac_2}
C {lab_pin.sym} 600 2330 0 0 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MS3 l=1.54u w=1.28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 0 {name=l321 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 880 1900 0 0 {name=l322 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 1930 0 0 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1900 0 0 {name=l324 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MF3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l325 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 880 2100 0 0 {name=l326 sig_type=std_logic lab=d3}
C {lab_pin.sym} 920 2130 0 0 {name=l327 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 920 2100 0 0 {name=l328 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 2100 0 0 {name=MM3 l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 2070 0 0 {name=l329 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1030 2100 0 0 {name=l330 sig_type=std_logic lab=dn3}
C {lab_pin.sym} 1070 2130 0 0 {name=l331 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 1070 2100 0 0 {name=l332 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2300 0 0 {name=CWD3
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 900 2270 0 0 {name=l333 sig_type=std_logic lab=dac_3}
C {lab_pin.sym} 900 2330 0 0 {name=l334 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=MS4 l=1.54u w=2.56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1870 0 0 {name=l335 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1180 1900 0 0 {name=l336 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 1930 0 0 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1900 0 0 {name=l338 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MF4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l339 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1180 2100 0 0 {name=l340 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1220 2130 0 0 {name=l341 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1220 2100 0 0 {name=l342 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 2100 0 0 {name=MM4 l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 2070 0 0 {name=l343 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1330 2100 0 0 {name=l344 sig_type=std_logic lab=dn4}
C {lab_pin.sym} 1370 2130 0 0 {name=l345 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1370 2100 0 0 {name=l346 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2300 0 0 {name=CWD4
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1200 2270 0 0 {name=l347 sig_type=std_logic lab=dac_4}
C {lab_pin.sym} 1200 2330 0 0 {name=l348 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MS5 l=1.54u w=5.12u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l349 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 1480 1900 0 0 {name=l350 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1520 1930 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1900 0 0 {name=l352 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2100 0 0 {name=MF5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 0 {name=l353 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1480 2100 0 0 {name=l354 sig_type=std_logic lab=d5}
C {lab_pin.sym} 1520 2130 0 0 {name=l355 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 1520 2100 0 0 {name=l356 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 2100 0 0 {name=MM5 l=0.13u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 2070 0 0 {name=l357 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1630 2100 0 0 {name=l358 sig_type=std_logic lab=dn5}
C {lab_pin.sym} 1670 2130 0 0 {name=l359 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 1670 2100 0 0 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2300 0 0 {name=CWD5
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1500 2270 0 0 {name=l361 sig_type=std_logic lab=dac_5}
C {lab_pin.sym} 1500 2330 0 0 {name=l362 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1900 0 0 {name=MS6 l=1.54u w=10.24u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1870 0 0 {name=l363 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 1780 1900 0 0 {name=l364 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1930 0 0 {name=l365 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1900 0 0 {name=l366 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MF6 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l367 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 1780 2100 0 0 {name=l368 sig_type=std_logic lab=d6}
C {lab_pin.sym} 1820 2130 0 0 {name=l369 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 1820 2100 0 0 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 2100 0 0 {name=MM6 l=0.13u w=9.6u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 2070 0 0 {name=l371 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 1930 2100 0 0 {name=l372 sig_type=std_logic lab=dn6}
C {lab_pin.sym} 1970 2130 0 0 {name=l373 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 1970 2100 0 0 {name=l374 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2300 0 0 {name=CWD6
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 1800 2270 0 0 {name=l375 sig_type=std_logic lab=dac_6}
C {lab_pin.sym} 1800 2330 0 0 {name=l376 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1900 0 0 {name=MS7 l=1.54u w=20.48u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1870 0 0 {name=l377 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2080 1900 0 0 {name=l378 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2120 1930 0 0 {name=l379 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1900 0 0 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MF7 l=0.13u w=19.2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 0 {name=l381 sig_type=std_logic lab=tail_ff}
C {lab_pin.sym} 2080 2100 0 0 {name=l382 sig_type=std_logic lab=d7}
C {lab_pin.sym} 2120 2130 0 0 {name=l383 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2120 2100 0 0 {name=l384 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 2100 0 0 {name=MM7 l=0.13u w=19.2u ng=128 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 2070 0 0 {name=l385 sig_type=std_logic lab=tail_main}
C {lab_pin.sym} 2230 2100 0 0 {name=l386 sig_type=std_logic lab=dn7}
C {lab_pin.sym} 2270 2130 0 0 {name=l387 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2270 2100 0 0 {name=l388 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2300 0 0 {name=CWD7
model=cparasitic
C=1f
spiceprefix=X
}
C {lab_pin.sym} 2100 2270 0 0 {name=l389 sig_type=std_logic lab=dac_7}
C {lab_pin.sym} 2100 2330 0 0 {name=l390 sig_type=std_logic lab=vss}
