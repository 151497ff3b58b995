* pheasant-lanes analog top
* The logic sits outside this subcircuit: it reads ref, div and code, and drives
* band, DAC, ratio and divider restart through kit standard cells.

.subckt pll_top ref_in ref div
+ code7 code6 code5 code4 code3 code2 code1 code0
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
xtdc ref div code7 code6 code5 code4 code3 code2 code1 code0 vdd vss tdc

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
* 14 MIM plates of 70 um a side on each supply, about 100 pF, so that the logic's
* charge at each reference edge dips VDD by tens of millivolts behind the package.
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
.ends pll_top
