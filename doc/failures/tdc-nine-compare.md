# TDC: nine-compare redesign not in the loop yet (open)

We drew a nine-compare semi-vernier TDC (a sign compare, four buffer-delay stages and four vernier stages, radix near 1.8, a done output and output latches) as two leaf cells, tdc_coarse and tdc_vernier, joined behind the port list that the logic now reads (ref, div, q8 to q0, done). The cells, their generator and their bench are in the project's history at commit 63c8377 and are not in the tree, because the redesign does not work yet.

- Near zero the reading is not monotonic at typ, with flats of 12 ps and more (tdc-near-tie-release.md, tdc-vernier-release.md).
- The sign rule held: with the counter's half-clock div the new TDC gave the right sign for every lag to plus and minus 3.9 ns at typ (tdc-div-width-sign.md).
- In a settling run at typ with the nine-compare TDC and its weights (behavioural oscillator, 56 cycles, 717 CPU seconds) the loop's gain was some five to ten times below the high gear's design, and the cause was not found.
- The cell has 657 transistors against 118, and costs about 6 CPU seconds a simulated nanosecond, so its bench as planned would need some four CPU hours a corner (tdc-bench-cost.md).

The loop therefore keeps the first-build binary TDC (xschem/tdc_binary.sch) behind the same nine-decision port list. spice/tdc.sp maps its eight compares to q8 to q1, holds q0 low with no weight and holds done high, and rtl/tdc_weights.svh carries its binary weights. The done rule never acts with this TDC, so the wrong-sign case of tdc-div-width-sign.md at -3.0 ns with a half-clock div remains open there.

## Seven further designs

Seven more nine-compare designs with a deadline and a default in every stage were drawn as generated cells (scripts/tdc_schematics.py in each commit) and run in development probes outside signoff (schematic, 2026-12-21 and 22). None is in the tree, and each has its own note:

| design | commit | note | transistors | resolve after the later edge, typ / slow / fast |
|---|---|---|---|---|
| separate select latch set through a pmos stack | 22c75c6 | tdc-late-vernier-select.md | 485 | 3.84 to 3.90 / over 3.9 / 2.72 ns |
| compare forced to its default, then a frozen select behind a pass gate | d5e6dc8 | tdc-forced-default.md | 692 to 822 | 3.2 to 4.0 / over 3.9 / 2.3 to 2.9 ns |
| compare as the frozen select with a kick to the default | 0079167 | tdc-kick-vernier-direction.md | 562 to 580 | 3.48 to 3.71 / over 4 / 2.48 to 2.59 ns |
| select latch moved by the compare until the stage's deadline | 8eeb4c3, 5a7f7c6 | tdc-select-latch-resolve.md | 628 | 2.58 to 2.91 / 3.69 to 3.80 / 2.03 ns |
| second arbiter racing the compare's output against the deadline | 59f929b | tdc-second-arbiter.md | 602 | 3.88 to 4.08 / not final at capture / 2.78 to 2.88 ns |
| pipe edges released by the decision at a gate before the step | b0b2ff4 | tdc-release-gate.md | 534 | 3.25 to 3.43 / not final at capture / 2.30 to 2.55 ns |
| step branches gated by the select, so both edges wait for it | 7ef07ac | tdc-waiting-branches.md | 501 | 2.71 to 2.94 / 3.88 to 4.21 / not run |

The first three failed on a compare that regenerated a near tie with a time constant near 40 ps at typ. The last four started from a faster compare (footers of 2 to 3 um, a cross pair of 1.5 um and a light sense node), and each replaced the freeze with a cheaper one, but none resolves within 3 ns at slow. Their common limit is the compare itself:

- A minimum inverter takes about 30 ps at typ on this kit. The compare with its filter needs 80 to 110 ps for any residue above 3 ps and about 150 ps for 1 to 2 ps at typ, and 1.6 to 1.7 times that at slow, where an inverter pair slows only 1.45 times.
- A stage must hold both edges until its compare has decided the residue that the stages after it can no longer absorb (a margin of 1 to 2 ps where the flat row is to hold), then select and take its step. With two gates for the select and the step and the step itself, every design came to 250 to 440 ps a stage at typ and 390 to 640 ps at slow.
- Nine stages at about 330 ps or more at slow, with the edge latches in front and the output latches behind, come to about 3.2 ns or more at slow by this count, against the 3 ns of tdc_resolve, and the seven designs measured 3.7 ns and more. The row at slow is therefore out of reach for a nine-stage sequential search with this compare; a compare that decides a 1 ps residue in well under 150 ps at slow would be needed first.

Two further conflicts stand beside it. With the finest step repeated, at most 1.6 in the last two stages and near 1.8 above, nine compares span about 65 to 70 finest steps either side, so a step under 6 ps at slow gives about 150 to 200 ps of range at fast, where the range rows ask for 250 ps (the select-latch design read 200 and 205 ps at typ). And the bench's CPU grows with the cell: the select-latch design took 4,696 CPU seconds and the waiting-branch design 3,647 at typ, against 300 a corner.

The loop keeps the binary TDC until one of these is resolved.
