v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120.0 80 120.0 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=rh dir=in}
L 4 -100 -100.0 -80 -100.0 {}
T {rh} -75 -106.0 0 0 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=dh dir=in}
L 4 -100 -80.0 -80 -80.0 {}
T {dh} -75 -86.0 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=enb dir=in}
L 4 -100 -60.0 -80 -60.0 {}
T {enb} -75 -66.0 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=r3 dir=out}
L 4 100 -100.0 80 -100.0 {}
T {r3} 75 -106.0 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=d3 dir=out}
L 4 100 -80.0 80 -80.0 {}
T {d3} 75 -86.0 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=rearm dir=out}
L 4 100 -60.0 80 -60.0 {}
T {rearm} 75 -66.0 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=en dir=out}
L 4 100 -40.0 80 -40.0 {}
T {en} 75 -46.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q8 dir=out}
L 4 100 -20.0 80 -20.0 {}
T {q8} 75 -26.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q7 dir=out}
L 4 100 0.0 80 0.0 {}
T {q7} 75 -6.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=q6 dir=out}
L 4 100 20.0 80 20.0 {}
T {q6} 75 14.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=q5 dir=out}
L 4 100 40.0 80 40.0 {}
T {q5} 75 34.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=q4 dir=out}
L 4 100 60.0 80 60.0 {}
T {q4} 75 54.0 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vdd dir=inout}
L 4 100 80.0 80 80.0 {}
T {vdd} 75 74.0 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vss dir=inout}
L 4 100 100.0 80 100.0 {}
T {vss} 75 94.0 0 1 0.15 0.15 {}
T {@symname} -60 -150.0 0 0 0.2 0.2 {}
T {@name} -60 125.0 0 0 0.2 0.2 {}
