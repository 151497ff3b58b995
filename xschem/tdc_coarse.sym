v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110.0 80 110.0 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=rh dir=in}
L 4 -100 -90.0 -80 -90.0 {}
T {rh} -75 -96.0 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=dh dir=in}
L 4 -100 -70.0 -80 -70.0 {}
T {dh} -75 -76.0 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=enb dir=in}
L 4 -100 -50.0 -80 -50.0 {}
T {enb} -75 -56.0 0 0 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=r3 dir=out}
L 4 100 -90.0 80 -90.0 {}
T {r3} 75 -96.0 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=d3 dir=out}
L 4 100 -70.0 80 -70.0 {}
T {d3} 75 -76.0 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=en dir=out}
L 4 100 -50.0 80 -50.0 {}
T {en} 75 -56.0 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=q8 dir=out}
L 4 100 -30.0 80 -30.0 {}
T {q8} 75 -36.0 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=q7 dir=out}
L 4 100 -10.0 80 -10.0 {}
T {q7} 75 -16.0 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=q6 dir=out}
L 4 100 10.0 80 10.0 {}
T {q6} 75 4.0 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=q5 dir=out}
L 4 100 30.0 80 30.0 {}
T {q5} 75 24.0 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=q4 dir=out}
L 4 100 50.0 80 50.0 {}
T {q4} 75 44.0 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=vdd dir=inout}
L 4 100 70.0 80 70.0 {}
T {vdd} 75 64.0 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=vss dir=inout}
L 4 100 90.0 80 90.0 {}
T {vss} 75 84.0 0 1 0.15 0.15 {}
T {@symname} -60 -140.0 0 0 0.2 0.2 {}
T {@name} -60 115.0 0 0 0.2 0.2 {}
