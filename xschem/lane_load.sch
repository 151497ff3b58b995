v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=phase}
C {devices/opin.sym} -400 30 0 0 {name=p1 lab=s1}
C {devices/opin.sym} -400 60 0 0 {name=p2 lab=s2}
C {devices/opin.sym} -400 90 0 0 {name=p3 lab=s3}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=s4}
C {devices/iopin.sym} -400 150 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RW1 w=2e-6 l=4.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 sig_type=std_logic lab=s1}
T {200 um Metal3, 20 ohm as rsil} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 0 0 0 {name=RW2 w=2e-6 l=4.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l2 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 260 30 0 0 {name=l3 sig_type=std_logic lab=s2}
C {sg13g2_pr/rsil.sym} 520 0 0 0 {name=RW3 w=2e-6 l=4.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l4 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l5 sig_type=std_logic lab=s3}
C {sg13g2_pr/rsil.sym} 780 0 0 0 {name=RW4 w=2e-6 l=4.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l6 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 780 30 0 0 {name=l7 sig_type=std_logic lab=s4}
C {sg13g2_pr/cap_cpara.sym} 1040 0 0 0 {name=CW0
C=20f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l8 sig_type=std_logic lab=phase}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l9 sig_type=std_logic lab=vss}
T {half of each 40 fF section at either end} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 0 0 0 {name=CW1
C=40f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l10 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 240 0 0 {name=CW2
C=40f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 0 210 0 0 {name=l12 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 0 270 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 240 0 0 {name=CW3
C=40f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 260 210 0 0 {name=l14 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 260 270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 240 0 0 {name=CW4
C=20f
model=cparasitic
spiceprefix=X
}
C {devices/lab_pin.sym} 520 210 0 0 {name=l16 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 520 270 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=MS1
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 210 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 240 0 1 {name=l19 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 240 0 0 {name=l21 sig_type=std_logic lab=vss}
T {StrongARM clock device, tail held at VSS} 720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 240 0 0 {name=MS2
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 240 0 1 {name=l23 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 240 0 0 {name=MS3
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 240 0 1 {name=l27 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MS4
w=4u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 450 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 480 0 1 {name=l31 sig_type=std_logic lab=s4}
C {devices/lab_pin.sym} 20 510 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l33 sig_type=std_logic lab=vss}
