* analog top

.subckt pll_top ref_in ref div
+ q2 q1 q0 done
+ phase0 phase1 phase2 phase3
+ vdd vcc vss
xrefbuf ref_in ref vdd vss refbuf
.ends
