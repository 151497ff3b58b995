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
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ib0 vcc vdd vss ring_stage
xstage1 p0 p4 p7 p3 p1 p5
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ib1 vcc vdd vss ring_stage
xstage2 p1 p5 p0 p4 p2 p6
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ib2 vcc vdd vss ring_stage
xstage3 p2 p6 p1 p5 p3 p7
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 d7 d6 d5 d4 d3 d2 d1 d0
+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 ib3 vcc vdd vss ring_stage

* DAC LINES
* Each bit's main-side switches take the complement of its line, so a steered unit sees
* the same tail voltage on either side and no mid-rail reference is needed. The inverters
* are small: a code changes once a reference cycle at most, and bit 7 drives about 90 fF.
xinvn7 dn7 d7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp7 dn7 d7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn6 dn6 d6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp6 dn6 d6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn5 dn5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp5 dn5 d5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn4 dn4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp4 dn4 d4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn3 dn3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp3 dn3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn2 dn2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp2 dn2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn1 dn1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp1 dn1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinvn0 dn0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp0 dn0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* CONTROL WIRES
* Each band and DAC line runs past the four stages, about 50 um of Metal2.
xcw_b14 b14 vss cparasitic C=10f
xcw_b13 b13 vss cparasitic C=10f
xcw_b12 b12 vss cparasitic C=10f
xcw_b11 b11 vss cparasitic C=10f
xcw_b10 b10 vss cparasitic C=10f
xcw_b9 b9 vss cparasitic C=10f
xcw_b8 b8 vss cparasitic C=10f
xcw_b7 b7 vss cparasitic C=10f
xcw_b6 b6 vss cparasitic C=10f
xcw_b5 b5 vss cparasitic C=10f
xcw_b4 b4 vss cparasitic C=10f
xcw_b3 b3 vss cparasitic C=10f
xcw_b2 b2 vss cparasitic C=10f
xcw_b1 b1 vss cparasitic C=10f
xcw_b0 b0 vss cparasitic C=10f
xcw_d7 d7 vss cparasitic C=10f
xcw_d6 d6 vss cparasitic C=10f
xcw_d5 d5 vss cparasitic C=10f
xcw_d4 d4 vss cparasitic C=10f
xcw_d3 d3 vss cparasitic C=10f
xcw_d2 d2 vss cparasitic C=10f
xcw_d1 d1 vss cparasitic C=10f
xcw_d0 d0 vss cparasitic C=10f
xcw_dn7 dn7 vss cparasitic C=10f
xcw_dn6 dn6 vss cparasitic C=10f
xcw_dn5 dn5 vss cparasitic C=10f
xcw_dn4 dn4 vss cparasitic C=10f
xcw_dn3 dn3 vss cparasitic C=10f
xcw_dn2 dn2 vss cparasitic C=10f
xcw_dn1 dn1 vss cparasitic C=10f
xcw_dn0 dn0 vss cparasitic C=10f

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
