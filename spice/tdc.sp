* TDC behind the nine-decision port list of the logic
* The binary-search TDC of the first build has eight compares and no done output. Its
* sign compare drives q8 and its last compare q1; q0 is held low with a weight of 0 in
* rtl/tdc_weights.svh, and done is held high, so the logic's done rule never acts here.
* The counter's div pulse is one half-clock wide (0.30 to 0.48 ns), and at slow the first
* stage's long delay swallows it, so div is widened by an OR with its own delayed copy
* (doc/failures/tdc-narrow-div.md). ref passes an equal OR gate with its second input low,
* so both rising edges see the same gate.

.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss

* INPUT WIDENING
xref_or ref_wide ref ref_low vdd vss sg13g2_or2_1
xref_low ref_low vdd vss sg13g2_tielo
xdiv_delay div_late div vdd vss sg13g2_dlygate4sd3_1
xdiv_or div_wide div div_late vdd vss sg13g2_or2_1

* SEARCH
xbinary ref_wide div_wide q8 q7 q6 q5 q4 q3 q2 q1 vdd vss tdc_binary
xlast q0 vdd vss sg13g2_tielo
xdone done vdd vss sg13g2_tiehi
.ends tdc
