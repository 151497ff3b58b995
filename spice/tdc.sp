* TDC: edge latches, then the nine-compare search in two leaf cells
* ref and div each set a latch on their rising edge, and the search runs on the two latch
* outputs. Both latches are cleared together by one short pulse after ref falls, so both
* search inputs fall at the same instant, after the logic has captured the code, and every
* compare re-arms once a cycle whatever the width of the counter's div pulse
* (doc/failures/tdc-edge-inputs.md). tdc_coarse holds the sign compare, two stages of
* buffer delays and two vernier stages; tdc_vernier holds the last four compares and done.
* In every stage both edges wait at their branch gates until the compare has decided, and
* the earlier edge then takes the long branch, so an edge never splits a step. The code
* bit is read from the compare's filtered outputs. Output latches in both cells close as
* ref falls.

.subckt tdc ref div q8 q7 q6 q5 q4 q3 q2 q1 q0 done vdd vss

* EDGE LATCHES
* Each latch is an o21ai with its output inverted back to its second input. The clear
* overrides the set, and an input still high when the clear ends sets the latch again, so
* a div that rises during the clear is held for the next cycle. The hazard is a wide div
* that rose just before ref fell, which sets the latch twice (doc/failures/tdc-edge-inputs.md).
xref_set ref_free ref ref_held clear_b vdd vss sg13g2_o21ai_1     ; unit cell, as div's
xref_out ref_held ref_free vdd vss sg13g2_inv_1                   ; holds the latch
xdiv_set div_free div div_held clear_b vdd vss sg13g2_o21ai_1     ; unit cell, as ref's
xdiv_out div_held div_free vdd vss sg13g2_inv_1                   ; holds the latch

* CLEAR AFTER REF FALLS
xref_fall ref_low ref vdd vss sg13g2_inv_1                        ; unit cell
xdiv_fall div_low div vdd vss sg13g2_inv_1                        ; dummy, gives div the pin load of ref
xclear_delay clear_end ref_low vdd vss sg13g2_dlygate4sd1_1       ; clear width, 0.09 to 0.17 ns over corners
xclear clear_b clear_end ref_low vdd vss sg13g2_nand2b_1         ; low while ref_low is high and clear_end not yet

* SEARCH
* The free nodes fall at each edge; tdc_coarse buffers them into the compare inputs r8 and
* d8. ref_low closes the output latches, so the code holds from the fall of ref until the
* next rise whatever the re-arm does behind them. r3 and d3 carry the residue into the
* vernier cell.
xcoarse ref_free div_free ref_low r3 d3 rearm latch_en q8 q7 q6 q5 q4 vdd vss tdc_coarse
xvernier r3 d3 rearm latch_en ref_low q3 q2 q1 q0 done vdd vss tdc_vernier
.ends tdc
