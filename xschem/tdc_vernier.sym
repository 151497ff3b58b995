v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80.0 80 80.0 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=r3 dir=in}
L 4 -100 -60.0 -80 -60.0 {}
T {r3} -75 -66.0 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d3 dir=in}
L 4 -100 -40.0 -80 -40.0 {}
T {d3} -75 -46.0 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rearm dir=in}
L 4 -100 -20.0 -80 -20.0 {}
T {rearm} -75 -26.0 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0.0 -80 0.0 {}
T {en} -75 -6.0 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=enb dir=in}
L 4 -100 20.0 -80 20.0 {}
T {enb} -75 14.0 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q3 dir=out}
L 4 100 -60.0 80 -60.0 {}
T {q3} 75 -66.0 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q2 dir=out}
L 4 100 -40.0 80 -40.0 {}
T {q2} 75 -46.0 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q1 dir=out}
L 4 100 -20.0 80 -20.0 {}
T {q1} 75 -26.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=q0 dir=out}
L 4 100 0.0 80 0.0 {}
T {q0} 75 -6.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=done dir=out}
L 4 100 20.0 80 20.0 {}
T {done} 75 14.0 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 100 40.0 80 40.0 {}
T {vdd} 75 34.0 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 100 60.0 80 60.0 {}
T {vss} 75 54.0 0 1 0.15 0.15 {}
T {@symname} -60 -110.0 0 0 0.2 0.2 {}
T {@name} -60 85.0 0 0 0.2 0.2 {}
