* pheasant-lanes analog top
* The logic sits outside this subcircuit: it reads ref, div, the TDC's decisions and
* done, and drives band, DAC, ratio and divider restart through kit standard cells.

.subckt pll_top ref_in ref div
+ q8 q7 q6 q5 q4 q3 q2 q1 q0 done
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ d7 d6 d5 d4 d3 d2 d1 d0
+ m1 m0 div_rst
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ vdd vcc vss

* REFERENCE
xrefbuf ref_in ref vdd vss refbuf

* BIAS
xbias ib_ring0 ib_ring1 ib_ring2 ib_ring3 ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+ ib_div2 ib_c2c ib_phase0 ib_phase1 ib_phase2 ib_phase3 ib_phase4 ib_phase5 ib_phase6 ib_phase7
+ vcc vss bias

* OSCILLATOR
xdco p0 p1 p2 p3 p4 p5 p6 p7 div_p div_n
+ b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ d7 d6 d5 d4 d3 d2 d1 d0
+ ib_ring0 ib_ring1 ib_ring2 ib_ring3 ib_divbuf0 ib_divbuf1 ib_divbuf2 ib_divbuf3
+ vcc vdd vss dco

* FEEDBACK DIVIDER
xdivider div_p div_n m1 m0 div_rst div ib_div2 ib_c2c vcc vdd vss divider

* PHASE DETECTOR
xtdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss tdc

* PHASE BUFFERS
xphase0 p0 p4 phase0 ib_phase0 vcc vdd vss phase_buffer
xphase1 p1 p5 phase1 ib_phase1 vcc vdd vss phase_buffer
xphase2 p2 p6 phase2 ib_phase2 vcc vdd vss phase_buffer
xphase3 p3 p7 phase3 ib_phase3 vcc vdd vss phase_buffer
xphase4 p4 p0 phase4 ib_phase4 vcc vdd vss phase_buffer
xphase5 p5 p1 phase5 ib_phase5 vcc vdd vss phase_buffer
xphase6 p6 p2 phase6 ib_phase6 vcc vdd vss phase_buffer
xphase7 p7 p3 phase7 ib_phase7 vcc vdd vss phase_buffer

* DECOUPLING
* Each supply and the ground reach the die through 0.2 ohm and 1 nH, so every supply
* loop has 2 nH. The logic's 13 pC at each reference edge must not excite the tank of
* that loop inductance and the on-die capacitance near 125 MHz or its harmonics, so
* both supplies carry a bank damped by a series resistor near sqrt(2 nH / C).

* VDD: 500 pF direct (100 pF of MIM plates and 400 pF of thin-oxide NMOS gate) and
* 800 pF through 1.05 ohm. 1.3 nF with 2 nH rings near 100 MHz, and the damped bank
* brings the ripple of an RLC model of the package down from 31 to 21 mV peak to peak
* (doc/failures/loop-supply-ringing.md). Each NMOS is 200 fingers of 10 by 2 um (about
* 50 pF, 4000 um2); 2 um keeps the channel's own resistance small at 500 MHz.
xcdd0 vdd vss cap_cmim w=70u l=70u
xcdd1 vdd vss cap_cmim w=70u l=70u
xcdd2 vdd vss cap_cmim w=70u l=70u
xcdd3 vdd vss cap_cmim w=70u l=70u
xcdd4 vdd vss cap_cmim w=70u l=70u
xcdd5 vdd vss cap_cmim w=70u l=70u
xcdd6 vdd vss cap_cmim w=70u l=70u
xcdd7 vdd vss cap_cmim w=70u l=70u
xcdd8 vdd vss cap_cmim w=70u l=70u
xcdd9 vdd vss cap_cmim w=70u l=70u
xcdd10 vdd vss cap_cmim w=70u l=70u
xcdd11 vdd vss cap_cmim w=70u l=70u
xcdd12 vdd vss cap_cmim w=70u l=70u
xcdd13 vdd vss cap_cmim w=70u l=70u
xmdd0 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd1 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd2 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd3 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd4 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd5 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd6 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdd7 vss vdd vss vss sg13_lv_nmos w=2000u l=2u ng=200
* 22 by 2 um of rsil, about 1.05 ohm
xrdamp vdd vdd_damp vss rsil w=22e-6 l=2e-6 b=0
xmdx0 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx1 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx2 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx3 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx4 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx5 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx6 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx7 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx8 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx9 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx10 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx11 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx12 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx13 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx14 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200
xmdx15 vss vdd_damp vss vss sg13_lv_nmos w=2000u l=2u ng=200

* VCC: 100 pF of MIM direct and 300 pF through 2.9 ohm. The HBT parts draw a steady
* current, but the ground's own 1 nH carries the logic's pulse into VCC - VSS, and
* 100 pF alone rings near 360 MHz with it. VCC stays off thin oxide (1.5 V), so the
* whole bank is MIM plates of 70 um a side (about 7.3 pF each).
xccc0 vcc vss cap_cmim w=70u l=70u
xccc1 vcc vss cap_cmim w=70u l=70u
xccc2 vcc vss cap_cmim w=70u l=70u
xccc3 vcc vss cap_cmim w=70u l=70u
xccc4 vcc vss cap_cmim w=70u l=70u
xccc5 vcc vss cap_cmim w=70u l=70u
xccc6 vcc vss cap_cmim w=70u l=70u
xccc7 vcc vss cap_cmim w=70u l=70u
xccc8 vcc vss cap_cmim w=70u l=70u
xccc9 vcc vss cap_cmim w=70u l=70u
xccc10 vcc vss cap_cmim w=70u l=70u
xccc11 vcc vss cap_cmim w=70u l=70u
xccc12 vcc vss cap_cmim w=70u l=70u
xccc13 vcc vss cap_cmim w=70u l=70u
* 8 by 2 um of rsil, about 2.9 ohm
xrcdamp vcc vcc_damp vss rsil w=8e-6 l=2e-6 b=0
xccx0 vcc_damp vss cap_cmim w=70u l=70u
xccx1 vcc_damp vss cap_cmim w=70u l=70u
xccx2 vcc_damp vss cap_cmim w=70u l=70u
xccx3 vcc_damp vss cap_cmim w=70u l=70u
xccx4 vcc_damp vss cap_cmim w=70u l=70u
xccx5 vcc_damp vss cap_cmim w=70u l=70u
xccx6 vcc_damp vss cap_cmim w=70u l=70u
xccx7 vcc_damp vss cap_cmim w=70u l=70u
xccx8 vcc_damp vss cap_cmim w=70u l=70u
xccx9 vcc_damp vss cap_cmim w=70u l=70u
xccx10 vcc_damp vss cap_cmim w=70u l=70u
xccx11 vcc_damp vss cap_cmim w=70u l=70u
xccx12 vcc_damp vss cap_cmim w=70u l=70u
xccx13 vcc_damp vss cap_cmim w=70u l=70u
xccx14 vcc_damp vss cap_cmim w=70u l=70u
xccx15 vcc_damp vss cap_cmim w=70u l=70u
xccx16 vcc_damp vss cap_cmim w=70u l=70u
xccx17 vcc_damp vss cap_cmim w=70u l=70u
xccx18 vcc_damp vss cap_cmim w=70u l=70u
xccx19 vcc_damp vss cap_cmim w=70u l=70u
xccx20 vcc_damp vss cap_cmim w=70u l=70u
xccx21 vcc_damp vss cap_cmim w=70u l=70u
xccx22 vcc_damp vss cap_cmim w=70u l=70u
xccx23 vcc_damp vss cap_cmim w=70u l=70u
xccx24 vcc_damp vss cap_cmim w=70u l=70u
xccx25 vcc_damp vss cap_cmim w=70u l=70u
xccx26 vcc_damp vss cap_cmim w=70u l=70u
xccx27 vcc_damp vss cap_cmim w=70u l=70u
xccx28 vcc_damp vss cap_cmim w=70u l=70u
xccx29 vcc_damp vss cap_cmim w=70u l=70u
xccx30 vcc_damp vss cap_cmim w=70u l=70u
xccx31 vcc_damp vss cap_cmim w=70u l=70u
xccx32 vcc_damp vss cap_cmim w=70u l=70u
xccx33 vcc_damp vss cap_cmim w=70u l=70u
xccx34 vcc_damp vss cap_cmim w=70u l=70u
xccx35 vcc_damp vss cap_cmim w=70u l=70u
xccx36 vcc_damp vss cap_cmim w=70u l=70u
xccx37 vcc_damp vss cap_cmim w=70u l=70u
xccx38 vcc_damp vss cap_cmim w=70u l=70u
xccx39 vcc_damp vss cap_cmim w=70u l=70u
xccx40 vcc_damp vss cap_cmim w=70u l=70u
.ends pll_top
