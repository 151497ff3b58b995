# TDC: nine-compare redesign not in the loop yet (open)

We drew a nine-compare semi-vernier TDC (a sign compare, four buffer-delay stages and four vernier stages, radix near 1.8, a done output and output latches) as two leaf cells, tdc_coarse and tdc_vernier, joined behind the port list that the logic now reads (ref, div, q8 to q0, done). The cells, their generator and their bench are in the project's history at commit 63c8377 and are not in the tree, because the redesign does not work yet.

- Near zero the reading is not monotonic at typ, with flats of 12 ps and more (tdc-near-tie-release.md, tdc-vernier-release.md).
- The sign rule held: with the counter's half-clock div the new TDC gave the right sign for every lag to plus and minus 3.9 ns at typ (tdc-div-width-sign.md).
- In a settling run at typ with the nine-compare TDC and its weights (behavioural oscillator, 56 cycles, 717 CPU seconds) the loop's gain was some five to ten times below the high gear's design, and the cause was not found.
- The cell has 657 transistors against 118, and costs about 6 CPU seconds a simulated nanosecond, so its bench as planned would need some four CPU hours a corner (tdc-bench-cost.md).

The loop therefore keeps the first-build binary TDC (xschem/tdc_binary.sch) behind the same nine-decision port list. spice/tdc.sp maps its eight compares to q8 to q1, holds q0 low with no weight and holds done high, and rtl/tdc_weights.svh carries its binary weights. The done rule never acts with this TDC, so the wrong-sign case of tdc-div-width-sign.md at -3.0 ns with a half-clock div remains open there.

The two cells are back in the tree, written by scripts/tdc_schematics.py, with a deadline and a frozen select in every stage, and spice/tdc.sp now instantiates them. Their state is in the note on the forced default (tdc-forced-default.md). The binary TDC's schematics stay in xschem/ until the new cells meet the tdc bench.
