v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 720 -100 720 -100 -20 {}
L 4 -120 0 -100 0 {}
T {in_p} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {in_n} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {ff_p} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {ff_n} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {b14} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {b13} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {b12} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
T {b11} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
T {b10} -95 154 0 0 0.2 0.2 {}
L 4 -120 180 -100 180 {}
T {b9} -95 174 0 0 0.2 0.2 {}
L 4 -120 200 -100 200 {}
T {b8} -95 194 0 0 0.2 0.2 {}
L 4 -120 220 -100 220 {}
T {b7} -95 214 0 0 0.2 0.2 {}
L 4 -120 240 -100 240 {}
T {b6} -95 234 0 0 0.2 0.2 {}
L 4 -120 260 -100 260 {}
T {b5} -95 254 0 0 0.2 0.2 {}
L 4 -120 280 -100 280 {}
T {b4} -95 274 0 0 0.2 0.2 {}
L 4 -120 300 -100 300 {}
T {b3} -95 294 0 0 0.2 0.2 {}
L 4 -120 320 -100 320 {}
T {b2} -95 314 0 0 0.2 0.2 {}
L 4 -120 340 -100 340 {}
T {b1} -95 334 0 0 0.2 0.2 {}
L 4 -120 360 -100 360 {}
T {b0} -95 354 0 0 0.2 0.2 {}
L 4 -120 380 -100 380 {}
T {d7} -95 374 0 0 0.2 0.2 {}
L 4 -120 400 -100 400 {}
T {d6} -95 394 0 0 0.2 0.2 {}
L 4 -120 420 -100 420 {}
T {d5} -95 414 0 0 0.2 0.2 {}
L 4 -120 440 -100 440 {}
T {d4} -95 434 0 0 0.2 0.2 {}
L 4 -120 460 -100 460 {}
T {d3} -95 454 0 0 0.2 0.2 {}
L 4 -120 480 -100 480 {}
T {d2} -95 474 0 0 0.2 0.2 {}
L 4 -120 500 -100 500 {}
T {d1} -95 494 0 0 0.2 0.2 {}
L 4 -120 520 -100 520 {}
T {d0} -95 514 0 0 0.2 0.2 {}
L 4 -120 540 -100 540 {}
T {dn7} -95 534 0 0 0.2 0.2 {}
L 4 -120 560 -100 560 {}
T {dn6} -95 554 0 0 0.2 0.2 {}
L 4 -120 580 -100 580 {}
T {dn5} -95 574 0 0 0.2 0.2 {}
L 4 -120 600 -100 600 {}
T {dn4} -95 594 0 0 0.2 0.2 {}
L 4 -120 620 -100 620 {}
T {dn3} -95 614 0 0 0.2 0.2 {}
L 4 -120 640 -100 640 {}
T {dn2} -95 634 0 0 0.2 0.2 {}
L 4 -120 660 -100 660 {}
T {dn1} -95 654 0 0 0.2 0.2 {}
L 4 -120 680 -100 680 {}
T {dn0} -95 674 0 0 0.2 0.2 {}
L 4 -120 700 -100 700 {}
T {ib} -95 694 0 0 0.2 0.2 {}
L 4 100 0 120 0 {}
T {out_p} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {out_n} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
T {vcc} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
T {vdd} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
T {vss} 95 74 0 1 0.2 0.2 {}
T {@symname} -45 -40 0 0 0.3 0.3 {}
T {@name} 105 -40 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in_p dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=in_n dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=ff_p dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ff_n dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out_p dir=out}
B 5 117.5 17.5 122.5 22.5 {name=out_n dir=out}
B 5 -122.5 77.5 -117.5 82.5 {name=b14 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=b13 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=b12 dir=in}
B 5 -122.5 137.5 -117.5 142.5 {name=b11 dir=in}
B 5 -122.5 157.5 -117.5 162.5 {name=b10 dir=in}
B 5 -122.5 177.5 -117.5 182.5 {name=b9 dir=in}
B 5 -122.5 197.5 -117.5 202.5 {name=b8 dir=in}
B 5 -122.5 217.5 -117.5 222.5 {name=b7 dir=in}
B 5 -122.5 237.5 -117.5 242.5 {name=b6 dir=in}
B 5 -122.5 257.5 -117.5 262.5 {name=b5 dir=in}
B 5 -122.5 277.5 -117.5 282.5 {name=b4 dir=in}
B 5 -122.5 297.5 -117.5 302.5 {name=b3 dir=in}
B 5 -122.5 317.5 -117.5 322.5 {name=b2 dir=in}
B 5 -122.5 337.5 -117.5 342.5 {name=b1 dir=in}
B 5 -122.5 357.5 -117.5 362.5 {name=b0 dir=in}
B 5 -122.5 377.5 -117.5 382.5 {name=d7 dir=in}
B 5 -122.5 397.5 -117.5 402.5 {name=d6 dir=in}
B 5 -122.5 417.5 -117.5 422.5 {name=d5 dir=in}
B 5 -122.5 437.5 -117.5 442.5 {name=d4 dir=in}
B 5 -122.5 457.5 -117.5 462.5 {name=d3 dir=in}
B 5 -122.5 477.5 -117.5 482.5 {name=d2 dir=in}
B 5 -122.5 497.5 -117.5 502.5 {name=d1 dir=in}
B 5 -122.5 517.5 -117.5 522.5 {name=d0 dir=in}
B 5 -122.5 537.5 -117.5 542.5 {name=dn7 dir=in}
B 5 -122.5 557.5 -117.5 562.5 {name=dn6 dir=in}
B 5 -122.5 577.5 -117.5 582.5 {name=dn5 dir=in}
B 5 -122.5 597.5 -117.5 602.5 {name=dn4 dir=in}
B 5 -122.5 617.5 -117.5 622.5 {name=dn3 dir=in}
B 5 -122.5 637.5 -117.5 642.5 {name=dn2 dir=in}
B 5 -122.5 657.5 -117.5 662.5 {name=dn1 dir=in}
B 5 -122.5 677.5 -117.5 682.5 {name=dn0 dir=in}
B 5 -122.5 697.5 -117.5 702.5 {name=ib dir=in}
B 5 117.5 37.5 122.5 42.5 {name=vcc dir=inout}
B 5 117.5 57.5 122.5 62.5 {name=vdd dir=inout}
B 5 117.5 77.5 122.5 82.5 {name=vss dir=inout}
