v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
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
C {lab_pin.sym} 20 -30 0 0 {name=l105 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l106 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l108 lab=vss}
T {replica: tail at three times ib} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=MT
l=0.26u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 -30 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 240 0 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 280 30 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l112 lab=vss}
T {300 uA tail} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MI1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l113 lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l114 lab=in_p}
C {lab_pin.sym} 540 30 0 0 {name=l115 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l116 lab=vss}
T {hv: gate sits at the CML level near VCC} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=MI2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l117 lab=x}
C {lab_pin.sym} 760 0 0 0 {name=l118 lab=in_n}
C {lab_pin.sym} 800 30 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 800 0 0 0 {name=l120 lab=vss}
T {hv: gate sits at the CML level near VCC} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MPA
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l121 lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l122 lab=a}
C {lab_pin.sym} 1060 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l124 lab=vdd}
T {mirror load, short for speed} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPX
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l125 lab=x}
C {lab_pin.sym} 1280 0 0 0 {name=l126 lab=a}
C {lab_pin.sym} 1320 -30 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l128 lab=vdd}
T {mirror load, short for speed} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l129 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l130 lab=x}
C {lab_pin.sym} 20 230 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l132 lab=vdd}
T {first inverter, trip point near the mirror bias} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l133 lab=y}
C {lab_pin.sym} 240 260 0 0 {name=l134 lab=x}
C {lab_pin.sym} 280 290 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l136 lab=vss}
T {first inverter, trip point near the mirror bias} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MP2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 540 290 0 0 {name=l137 lab=out}
C {lab_pin.sym} 500 260 0 0 {name=l138 lab=y}
C {lab_pin.sym} 540 230 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 540 260 0 0 {name=l140 lab=vdd}
T {drives the counter clock gate} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 230 0 0 {name=l141 lab=out}
C {lab_pin.sym} 760 260 0 0 {name=l142 lab=y}
C {lab_pin.sym} 800 290 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 800 260 0 0 {name=l144 lab=vss}
T {drives the counter clock gate} 720 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1040 260 0 0 {name=CWX
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1040 230 0 0 {name=l145 lab=x}
C {lab_pin.sym} 1040 290 0 0 {name=l146 lab=vss}
T {wire estimate} 980 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 1300 260 0 0 {name=CWO
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l147 lab=out}
C {lab_pin.sym} 1300 290 0 0 {name=l148 lab=vss}
T {wire estimate} 1240 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 0 590 0 0 {name=CWA
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 0 560 0 0 {name=l1012 lab=a}
C {lab_pin.sym} 0 620 0 0 {name=l1013 lab=vss}
T {mirror gate wire, as on x} -60 640 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 260 590 0 0 {name=CWT
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 260 560 0 0 {name=l1014 lab=tail}
C {lab_pin.sym} 260 620 0 0 {name=l1015 lab=vss}
T {wire estimate} 200 640 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/cap_cpara.sym} 520 590 0 0 {name=CWY
model=cparasitic
C=1f
spiceprefix=X}
C {lab_pin.sym} 520 560 0 0 {name=l1016 lab=y}
C {lab_pin.sym} 520 620 0 0 {name=l1017 lab=vss}
T {wire estimate} 460 640 0 0 0.15 0.15 {layer=13}
