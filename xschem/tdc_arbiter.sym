v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -50.0 80 50.0 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=a dir=in}
L 4 -100 -30.0 -80 -30.0 {}
T {a} -75 -36.0 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b dir=in}
L 4 -100 -10.0 -80 -10.0 {}
T {b} -75 -16.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=arm1 dir=in}
L 4 -100 10.0 -80 10.0 {}
T {arm1} -75 4.0 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=arm2 dir=in}
L 4 -100 30.0 -80 30.0 {}
T {arm2} -75 24.0 0 0 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q dir=out}
L 4 100 -30.0 80 -30.0 {}
T {q} 75 -36.0 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=qb dir=out}
L 4 100 -10.0 80 -10.0 {}
T {qb} 75 -16.0 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=vdd dir=inout}
L 4 100 10.0 80 10.0 {}
T {vdd} 75 4.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=vss dir=inout}
L 4 100 30.0 80 30.0 {}
T {vss} 75 24.0 0 1 0.15 0.15 {}
T {@symname} -60 -80.0 0 0 0.2 0.2 {}
T {@name} -60 55.0 0 0 0.2 0.2 {}
