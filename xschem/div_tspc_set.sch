v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 40 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 80 0 0 {name=p2 lab=rst}
C {opin.sym} -300 120 0 0 {name=p3 lab=q}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l213 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l214 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l216 lab=vdd}
T {input stage, minimum} -60 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l217 lab=x}
C {lab_pin.sym} 240 0 0 0 {name=l218 lab=clk}
C {lab_pin.sym} 280 -30 0 0 {name=l219 lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l220 lab=vdd}
T {input stage, minimum} 200 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l221 lab=x}
C {lab_pin.sym} 500 0 0 0 {name=l222 lab=d}
C {lab_pin.sym} 540 30 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l224 lab=vss}
T {input stage, minimum} 460 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l225 lab=y}
C {lab_pin.sym} 760 0 0 0 {name=l226 lab=clk}
C {lab_pin.sym} 800 -30 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l228 lab=vdd}
T {precharge} 720 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MN2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l229 lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=l230 lab=x}
C {lab_pin.sym} 1060 30 0 0 {name=l231 lab=n2}
C {lab_pin.sym} 1060 0 0 0 {name=l232 lab=vss}
T {fast discharge of y keeps the q glitch small} 980 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MN3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l233 lab=n2}
C {lab_pin.sym} 1280 0 0 0 {name=l234 lab=clk}
C {lab_pin.sym} 1320 30 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l236 lab=vss}
T {fast discharge of y keeps the q glitch small} 1240 50 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l237 lab=q}
C {lab_pin.sym} -20 260 0 0 {name=l238 lab=y}
C {lab_pin.sym} 20 230 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l240 lab=vdd}
T {output stage} -60 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=MN4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 280 230 0 0 {name=l241 lab=q}
C {lab_pin.sym} 240 260 0 0 {name=l242 lab=clk}
C {lab_pin.sym} 280 290 0 0 {name=l243 lab=n3}
C {lab_pin.sym} 280 260 0 0 {name=l244 lab=vss}
T {weak pull-down keeps the q glitch small} 200 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MN5
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 230 0 0 {name=l245 lab=n3}
C {lab_pin.sym} 500 260 0 0 {name=l246 lab=y}
C {lab_pin.sym} 540 290 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 540 260 0 0 {name=l248 lab=vss}
T {weak pull-down keeps the q glitch small} 460 310 0 0 0.15 0.15 {layer=13}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=MR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l249 lab=q}
C {lab_pin.sym} 760 260 0 0 {name=l250 lab=rst}
C {lab_pin.sym} 800 230 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 800 260 0 0 {name=l252 lab=vdd}
T {set by rst low while the clock is held low, no contention} 720 310 0 0 0.15 0.15 {layer=13}
