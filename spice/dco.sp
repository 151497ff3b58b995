* pheasant-lanes digitally controlled oscillator

.subckt dco p0 p1 p2 p3 p4 p5 p6 p7 div_p div_n
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ d7 d6 d5 d4 d3 d2 d1 d0
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcc vdd vss

* RING
* Stage k drives (p_k, p_k+4) from (p_k-1, p_k+3), and its feed-forward pair
* takes (p_k-2, p_k+2). The index wraps modulo 8, which gives the ring its inversion.
xstage0 p7 p3 p6 p2 p0 p4
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ ib0 vcc vdd vss ring_stage
xstage1 p0 p4 p7 p3 p1 p5
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ ib1 vcc vdd vss ring_stage
xstage2 p1 p5 p0 p4 p2 p6
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ ib2 vcc vdd vss ring_stage
xstage3 p2 p6 p1 p5 p3 p7
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ ib3 vcc vdd vss ring_stage

* DIVIDER BUFFERS
* Every stage carries one buffer so that all four see the same load.
xbuf0 p0 p4 div_p div_n ib4 vcc vss divbuf
xbuf1 p1 p5 dummy1_p dummy1_n ib5 vcc vss divbuf
xbuf2 p2 p6 dummy2_p dummy2_n ib6 vcc vss divbuf
xbuf3 p3 p7 dummy3_p dummy3_n ib7 vcc vss divbuf

* START-UP
* p0 alone couples to vcc, the other nodes to vss. Both rails are AC ground in
* steady state, so the load stays the same on every node, but the vcc ramp pushes
* the ring off its balanced point and it starts within a few cycles.
xcs0 p0 vcc cap_cmim w=3.6e-6 l=3.6e-6
xcs1 p1 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs2 p2 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs3 p3 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs4 p4 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs5 p5 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs6 p6 vss cap_cmim w=3.6e-6 l=3.6e-6
xcs7 p7 vss cap_cmim w=3.6e-6 l=3.6e-6

* DUMMY LOADS
* Stand in for the coupling capacitors at the input of div2.
xcd1p dummy1_p vss cap_cmim w=4.4e-6 l=4.4e-6
xcd1n dummy1_n vss cap_cmim w=4.4e-6 l=4.4e-6
xcd2p dummy2_p vss cap_cmim w=4.4e-6 l=4.4e-6
xcd2n dummy2_n vss cap_cmim w=4.4e-6 l=4.4e-6
xcd3p dummy3_p vss cap_cmim w=4.4e-6 l=4.4e-6
xcd3n dummy3_n vss cap_cmim w=4.4e-6 l=4.4e-6

.ends dco
