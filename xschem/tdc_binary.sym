v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -40.0 80 40.0 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=ref dir=in}
L 4 -100 -10.0 -80 -10.0 {}
T {ref} -75 -16.0 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=div dir=in}
L 4 -100 10.0 -80 10.0 {}
T {div} -75 4.0 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=code[7:0] dir=out}
L 4 100 -20.0 80 -20.0 {}
T {code[7:0]} 75 -26.0 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 100 0.0 80 0.0 {}
T {vdd} 75 -6.0 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 100 20.0 80 20.0 {}
T {vss} 75 14.0 0 1 0.15 0.15 {}
T {@symname} -60 -70.0 0 0 0.2 0.2 {}
T {@name} -60 45.0 0 0 0.2 0.2 {}
