# TDC: a second arbiter as the freeze costs more than a stage's budget (open)

This nine-compare design is in the history at commit 59f929b (generator scripts/tdc_schematics.py there), not in the tree. Every stage has these parts:

- the edge-footed compare (footers 3 um, cross pair 1.5 um, precharge 0.3 um), with a skewed inverter on each sense node whose threshold lies below the common mode of a tie, so its output g<k> stays low while the compare is undecided
- a pipe on each path, whose first inverter is the deadline tap, and a NAND of the two taps with swapped stacks that raises w<k> as the earlier tap falls
- a second arbiter (two cross-coupled NAND2 with grant filters) that races g<k> against w<k>; selb<k> is granted when g<k> came first, sel<k> (the default, r earlier) when the deadline did, and the loser can no longer move it
- the step, driven by the two grants: an OAI21 with a branch of two inverters in stages 8 to 6, and a vernier inverter with an enabled pull-down leg in stages 5 to 1

The code bit is latched from selb<k>, and done is the NOR of the last arbiter's grants. The cells have 602 transistors (362 and 240) against the plan's 450.

We ran development probes outside signoff on the schematic of 59f929b (2026-12-22, ref and div through 100 ohm with 50 ps edges, div 0.3 ns wide, 2 ps largest time step, trap, lags of -20, -3.5, -0.5, 0.5, 3.5 and 20 ps after one warm cycle). Times are from the earlier edge at the stage input.

| figure | typ | slow | fast |
|---|---|---|---|
| deadline w<k>, stages 8 to 4 (ps) | 106 to 158 | 158 to 238 | 74 to 112 |
| select settled, stages 8 to 4 (ps) | 188 to 350 | 270 to 410 | 132 to 260 |
| pipe end, stages 8 to 4 (ps) | 254 to 298 | 374 to 410 | 180 to 210 |
| resolve after the later edge (ns) | 3.88 to 4.08 | not final at capture (done low) | 2.78 to 2.88 |
| CPU (s per simulated ns / per conversion) | 6.3 / 52 | 5.8 / 48 | 6.1 / 51 |

Where the select came before the pipe end, the steps at typ were 98 to 104, 54 to 56, 40 to 43, 16.7 to 18.7, 7.5 to 8.9, 5.4 to 5.6, 2.6 to 4.2 and 3.3 to 3.6 ps (T8 to T1), so the vernier legs give the planned steps. Their sum is about plus or minus 237 ps at typ and 170 ps at fast.

- **The freeze is slow.** A probe of one compare and arbiter (3 fF on each grant) put the select 84 ps after a lone deadline at typ, 118 ps at slow and 61 ps at fast. With the request on the lower device of the NAND stack it was 110 ps at typ. When g<k> leads w<k> by 20 to 50 ps the arbiter takes 100 to 120 ps after g<k> at typ, and within 1 ps of w<k> it takes 218 ps after w<k>.
- **g and w are always close.** The compare's filtered output follows the residue only weakly above the margins: 82, 84, 88, 98 and 110 ps at typ for residues of 50, 20, 10, 5 and 3 ps (standalone probe with a 0.6 and 0.3 um filter, slow 117 to 168 ps, fast 59 to 72 ps). A deadline set just after the decision time of the stage's margin therefore lies within about 20 ps of g<k> for every large residue, and the arbiter resolves that race slowly. Footer widths of 2 to 6 um and cross pairs of 0.8 to 2.5 um moved the compare's times by under 10%.
- **A stage costs about 290 ps at typ.** The compare needs about 100 ps, the freeze 110, the pipe's margin 30 and the step 50. Pipes sized for the usual select leave late selects in stages 5 and 3 at typ (316 to 350 ps against a pipe end of 258 ps), whose steps then come out at 1 to 2 ps instead of 17 ps, and the code jumps. The code resolves near the capture at typ, and at slow stages 1 and 0 never see both edges before it. An unloaded minimum inverter (0.3 and 0.6 um, 0.3 fF) takes 30 ps at typ here, so the plan's 130 ps a coarse stage is about four gate delays, less than the compare alone.
- **The last two deadlines are too long.** They come from a single tap inverter of L = 1.2 um, which the probe put 414 to 568 ps after the first edge at typ against the planned 200 ps.
- **The edge latch missed its clear at fast.** With 1.5 and 3 um buffers after the edge latches, ref_free was loaded enough that the latch did not flip within the 0.09 ns clear at fast, and every later cycle started with r8 and d8 high. The 0.9 and 1.8 um buffers of the earlier designs mend it, and the figures above are with them.

The signoff tdc bench was not run on this design, because the probes already show missed steps at typ and a code that is not final before capture at slow.

What would mend it, in order:

- A freeze that adds at most one gate after the deadline, for example one in which the pipe edge itself is the competitor, so the step element decides whether the edge passes fast or slow.
- A compare whose decision time grows steeply below the margin and stays short above it, so the deadline can sit well clear of the decided cases.
- Shorter last deadlines from a tap chain of a few minimum inverters rather than one long device.
