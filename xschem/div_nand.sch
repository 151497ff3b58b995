v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=a}
C {ipin.sym} -300 40 0 0 {name=p1 lab=b}
C {opin.sym} -300 80 0 0 {name=p2 lab=y}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l157 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l158 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l160 lab=vdd}
T {as the inverter PMOS} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l161 lab=y}
C {lab_pin.sym} 240 0 0 0 {name=l162 lab=b}
C {lab_pin.sym} 280 -30 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l164 lab=vdd}
T {as the inverter PMOS} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l165 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l166 lab=a}
C {lab_pin.sym} 540 30 0 0 {name=l167 lab=mid}
C {lab_pin.sym} 540 0 0 0 {name=l168 lab=vss}
T {two in series: twice the inverter NMOS. Moving input on a} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MNB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l169 lab=mid}
C {lab_pin.sym} 760 0 0 0 {name=l170 lab=b}
C {lab_pin.sym} 800 30 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l172 lab=vss}
T {two in series: twice the inverter NMOS. Static input on b} 720 50 0 0 0.15 0.15 {layer=13}
