v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p0 lab=ref_in}
C {devices/opin.sym} -400 30 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} -400 60 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 90 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l0 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
T {small input: 50 ohm source sees under 5 fF} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP1
w=2u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 30 0 0 {name=l4 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 240 0 0 1 {name=l5 sig_type=std_logic lab=ref_in}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=vdd}
T {2 x NMOS width: even edges, 3 um fingers} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN2
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {drives 30 fF with 50 ps edges} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP2
w=8u
l=0.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 760 0 0 1 {name=l13 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l15 sig_type=std_logic lab=vdd}
T {WIRES} 0 290 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 0 410 0 0 {name=CWB
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 0 380 0 0 {name=l16 sig_type=std_logic lab=ref_b}
C {lab_pin.sym} 0 440 0 0 {name=l17 sig_type=std_logic lab=vss}
