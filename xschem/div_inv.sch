v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=a}
C {opin.sym} -300 40 0 0 {name=p1 lab=y}
C {iopin.sym} -300 80 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {twice the NMOS for equal edges} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {minimum logic width} 200 50 0 0 0.15 0.15 {layer=13}
