# TDC: nine-compare redesign not in the loop yet (open)

We drew a nine-compare semi-vernier TDC (a sign compare, four buffer-delay stages and four vernier stages, radix near 1.8, a done output and output latches) as two leaf cells, tdc_coarse and tdc_vernier, joined behind the port list that the logic now reads (ref, div, q8 to q0, done). The cells, their generator and their bench are in the project's history at commit 63c8377 and are not in the tree, because the redesign does not work yet.

- Near zero the reading is not monotonic at typ, with flats of 12 ps and more (tdc-near-tie-release.md, tdc-vernier-release.md).
- The sign rule held: with the counter's half-clock div the new TDC gave the right sign for every lag to plus and minus 3.9 ns at typ (tdc-div-width-sign.md).
- In a settling run at typ with the nine-compare TDC and its weights (behavioural oscillator, 56 cycles, 717 CPU seconds) the loop's gain was some five to ten times below the high gear's design, and the cause was not found.
- The cell has 657 transistors against 118, and costs about 6 CPU seconds a simulated nanosecond, so its bench as planned would need some four CPU hours a corner (tdc-bench-cost.md).

The loop kept the first-build binary TDC (eight compares, q0 held low, done held high) behind the same nine-decision port list until the release-gate design below replaced it in the tree (doc/tdc.md). That design still resolves too late.

## Further designs

Five more nine-compare designs with a deadline and a default in every stage were drawn as generated cells and run in development probes outside signoff (schematic, 2026-12-21 and 22). Each has its own note, and the last of them is in the tree (doc/tdc.md):

| design | commit | note | transistors | resolve after the later edge, typ / slow / fast |
|---|---|---|---|---|
| separate select latch set through a pmos stack | 22c75c6 | tdc-late-vernier-select.md | 485 | 3.84 to 3.90 / over 3.9 / 2.72 ns |
| compare forced to its default, then a frozen select behind a pass gate | d5e6dc8 | tdc-forced-default.md | 692 to 822 | 3.2 to 4.0 / over 3.9 / 2.3 to 2.9 ns |
| compare as the frozen select with a kick to the default | 0079167 | tdc-kick-vernier-direction.md | 562 to 580 | 3.48 to 3.71 / over 4 / 2.48 to 2.59 ns |
| second arbiter racing the compare's filtered output against a deadline | 59f929b | tdc-second-arbiter.md | 602 | 3.88 to 4.08 / not final at capture / 2.78 to 2.88 ns |
| pipe edges held at a release gate until the compare decides | b0b2ff4 | tdc-release-gate.md | 534 | 3.25 to 3.34 / not final at capture / 2.30 to 2.38 ns (from ref) |

The first three failed on one cause. The compare (a cross-coupled pair whose footers are the two edges) settles a near tie at a common mode of about 0.55 V, where its devices are close to threshold, and regenerates with a time constant near 40 ps at typ. It needs 100 to 150 ps at typ to decide a residue of 3 to 6 ps, so a pipe that outlasts it makes each stage 250 to 365 ps, and nine stages do not resolve before the capture at slow. The vernier steps also came out uneven between the two directions in every design. The next design must start from a faster compare (a sense amplifier whose tail is fully on once the first edge arrives, with light sense nodes) and size each stage's deadline from its margin.
