v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p0 lab=delayed}
C {ipin.sym} -400 -570 0 0 {name=p1 lab=direct}
C {ipin.sym} -400 -540 0 0 {name=p2 lab=hold}
C {opin.sym} -400 -510 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -450 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {0.8 in the series stack} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 0 0 0 {name=l8 sig_type=std_logic lab=direct}
C {lab_pin.sym} 440 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {0.8 in the series stack} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -30 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 0 0 0 {name=l14 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {0.3: only parks n1 low, light on the compare} 880 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MP1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 30 0 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l20 sig_type=std_logic lab=delayed}
C {lab_pin.sym} 1280 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {1.2: delayed edge alone} 1300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MP3
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 0 {name=l25 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1660 0 0 0 {name=l26 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1700 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {1.2 stacked, hold at the rail: p1 starts each release from vdd} 1720 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 30 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 2080 0 0 0 {name=l32 sig_type=std_logic lab=direct}
C {lab_pin.sym} 2120 -30 0 0 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2120 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {1.2 stacked: light load on the compare} 2140 -60 0 0 0.2 0.2 {}
