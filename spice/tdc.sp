* TDC behind the nine-decision port list of the logic
* The binary-search TDC of the first build has eight compares and no done output. Its
* sign compare drives q8 and its last compare q1; q0 is held low with a weight of 0 in
* rtl/tdc_weights.svh, and done is held high, so the logic's done rule never acts here.
* ref and div each set a latch on their rising edge, and the search runs on the two latch
* outputs. Both latches are cleared together by one short pulse after ref falls, so both
* inputs of the binary TDC fall at the same instant, after the logic has captured the
* code, and every compare re-arms once a cycle whatever the width of the counter's div
* pulse (doc/failures/tdc-edge-inputs.md).

.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss

* EDGE LATCHES
* Each latch is an o21ai with its output inverted back to its second input. The clear
* overrides the set, and an input still high when the clear ends sets the latch again, so
* a div that rises during the clear is held for the next cycle. The hazard is a wide div
* that rose just before ref fell, which sets the latch twice (doc/failures/tdc-edge-inputs.md).
xref_set ref_free ref ref_held clear_b vdd vss sg13g2_o21ai_1     ; unit cell, as div's
xref_out ref_held ref_free vdd vss sg13g2_inv_1                   ; drives the sign compare and the r path
xdiv_set div_free div div_held clear_b vdd vss sg13g2_o21ai_1     ; unit cell, as ref's
xdiv_out div_held div_free vdd vss sg13g2_inv_1                   ; drives the sign compare and the d path

* CLEAR AFTER REF FALLS
xref_fall ref_low ref vdd vss sg13g2_inv_1                        ; unit cell
xdiv_fall div_low div vdd vss sg13g2_inv_1                        ; dummy, gives div the pin load of ref
xclear_delay clear_end ref_low vdd vss sg13g2_dlygate4sd1_1       ; clear width, 0.09 to 0.17 ns over corners
xclear clear_b clear_end ref_low vdd vss sg13g2_nand2b_1         ; low while ref_low is high and clear_end not yet

* SEARCH
xbinary ref_held div_held q8 q7 q6 q5 q4 q3 q2 q1 vdd vss tdc_binary
xlast q0 vdd vss sg13g2_tielo
xdone done vdd vss sg13g2_tiehi
.ends tdc
