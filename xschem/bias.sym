v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 400 {}
B 5 97.5 -2.5 102.5 2.5 {name=ib_ring0 dir=out}
L 4 80 0 100 0 {}
T {ib_ring0} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=ib_ring1 dir=out}
L 4 80 20 100 20 {}
T {ib_ring1} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=ib_ring2 dir=out}
L 4 80 40 100 40 {}
T {ib_ring2} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=ib_ring3 dir=out}
L 4 80 60 100 60 {}
T {ib_ring3} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=ib_divbuf0 dir=out}
L 4 80 80 100 80 {}
T {ib_divbuf0} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=ib_divbuf1 dir=out}
L 4 80 100 100 100 {}
T {ib_divbuf1} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ib_divbuf2 dir=out}
L 4 80 120 100 120 {}
T {ib_divbuf2} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ib_divbuf3 dir=out}
L 4 80 140 100 140 {}
T {ib_divbuf3} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=ib_div2 dir=out}
L 4 80 160 100 160 {}
T {ib_div2} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=ib_c2c dir=out}
L 4 80 180 100 180 {}
T {ib_c2c} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=ib_phase0 dir=out}
L 4 80 200 100 200 {}
T {ib_phase0} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=ib_phase1 dir=out}
L 4 80 220 100 220 {}
T {ib_phase1} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=ib_phase2 dir=out}
L 4 80 240 100 240 {}
T {ib_phase2} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=ib_phase3 dir=out}
L 4 80 260 100 260 {}
T {ib_phase3} 75 254 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=ib_phase4 dir=out}
L 4 80 280 100 280 {}
T {ib_phase4} 75 274 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=ib_phase5 dir=out}
L 4 80 300 100 300 {}
T {ib_phase5} 75 294 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=ib_phase6 dir=out}
L 4 80 320 100 320 {}
T {ib_phase6} 75 314 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=ib_phase7 dir=out}
L 4 80 340 100 340 {}
T {ib_phase7} 75 334 0 1 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=vcc dir=inout}
L 4 80 360 100 360 {}
T {vcc} 75 354 0 1 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=vss dir=inout}
L 4 80 380 100 380 {}
T {vss} 75 374 0 1 0.15 0.15 {}
T {@symname} -40 405 0 0 0.2 0.2 {}
T {@name} -40 -35 0 0 0.2 0.2 {}
