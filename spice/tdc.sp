* TDC behind the nine-decision port list of the logic
* The binary-search TDC of the first build has eight compares and no done output. Its
* sign compare drives q8 and its last compare q1; q0 is held low with a weight of 0 in
* rtl/tdc_weights.svh, and done is held high, so the logic's done rule never acts here.

.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss
xbinary ref div q8 q7 q6 q5 q4 q3 q2 q1 vdd vss tdc_binary
xlast q0 vdd vss sg13g2_tielo
xdone done vdd vss sg13g2_tiehi
.ends tdc
