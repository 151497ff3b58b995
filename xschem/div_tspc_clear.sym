v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 60 100 60 {}
L 4 -100 -80 -100 60 {}
L 4 100 -80 100 60 {}
L 4 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d dir=in}
T {d} -95 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=clk dir=in}
T {clk} -95 -26 0 0 0.2 0.2 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=rst dir=in}
T {rst} -95 14 0 0 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=q dir=out}
T {q} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vdd dir=inout}
T {vdd} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=vss dir=inout}
T {vss} 95 14 0 1 0.2 0.2 {}
T {@symname} -60 -110 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
