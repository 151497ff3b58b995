# TDC: forced default at each deadline, first cut (open)

This design is in the history at commit d5e6dc8 (its generator scripts/tdc_schematics.py and the search model scripts/tdc_search_model.py there), not in the tree. It has two generated cells, tdc_coarse (sign compare, compares 7 to 4, steps T8 to T4) and tdc_vernier (compares 3 to 0, steps T3 to T1, done), joined in spice/tdc.sp behind the edge latches. Each stage has:

- a sense-amplifier compare with edge-gated footers, precharged while both inputs are low,
- a pipe of unit inverters on each path,
- a deadline that rises a fixed time after the earlier of the two pipe taps,
- a select frozen at the deadline (see below),
- a step in which the later edge's enable comes from the compare's select (sel or seld), so the later edge takes the fast branch and the earlier one the slow branch.

The first cut forced the compare itself to the default at the deadline, through a stack on its r sense node gated by the deadline and by the d sense node. The results below are from that cut. The last commit freezes the select instead: a pass gate feeds the compare's d output to a small latch until the deadline, so sel holds the default (r earlier) for a compare still undecided then, and a compare that tips late can no longer reach the step.

The two largest steps are whole buffers (four and two inverters). Two inverters are near 60 ps at typ, so T6 to T1 are the difference of two pull-down strengths on the step node (a base leg for both edges, an added leg for the later one). Both paths carry the same devices whatever was decided, and each stage output drives the compare and the next pipe through separate restoring inverters, so the compare's kickback stays off the pipe. The code bit is latched from seld, which after the deadline is the complement of sel.

## Results

Development probe at a 5 ps largest time step (schematic, 2026-12-21, 10 lags after one warm-up cycle, div 0.3 ns wide). Steps are read from the residues at the compare inputs of successive stages.

| step | typ, ps | target, ps |
|---|---|---|
| T8 | 110 to 115 | 115 |
| T7 | 60.5 to 62.9 | 59 |
| T6 | 26.9 to 32.5 | 31 |
| T5 | 14.9 to 17.0 | 16.5 |
| T4 | 7.3 to 9.2 | 8.3 |
| T3 | 5.0 to 6.9 | 5 |
| T2 | 2.5 to 5.0 | 3.3 |
| T1 | 3.0 to 3.9 | 3.3 |

Decision time after the later edge (select crossing), against the input residue of compares 8 to 2:

| residue | typ, ps | slow, ps | fast, ps |
|---|---|---|---|
| 0 to 1 ps | 151 to 288 | 272 to 369 | 89 to 183 |
| 1 to 3 ps | 106 to 267 | 159 to 354 | 69 to 127 |
| 3 to 6 ps | 95 to 150 | 153 to 241 | 59 to 99 |
| 6 to 12 ps | 80 to 108 | 122 to 220 | 57 to 80 |
| 12 to 30 ps | 62 to 88 | 100 to 141 | 34 to 58 |
| deadline | 128 | 186 | 90 |

The resolve time was 3.2 ns at typ, 2.3 ns at fast and over 3.9 ns at slow, where the last compare never saw both edges before the falling edge of ref. Each stage costs about 290 ps at typ (365 ps in the whole-buffer stages), so nine stages cannot meet 3 ns at slow with this compare.

## Frozen select

In the first runs of the frozen select every compare read the default whatever the lag (q8 to q2 all 1 at lags of plus and minus 60 ps, typ, slow and fast). A probe of stage 8 at -60 ps (typ) showed why: the compare decided about 50 ps after the earlier edge, but its output reached the pass gate only about 90 ps after it, and the deadline closed the gate about 120 ps after it, with the small latch's input at 0.5 V. The keeper then pulled it back to the default. Wider pass gates, a lighter latch node and a later deadline (pipe tap 2 to 4, each stage's pipe from 6 to 8 inverters) followed.

With those changes (822 transistors) the same probe (2026-12-22) decided both ways again, but it is slower and still defaults too often. At slow the last two compares never saw both edges within 3.9 ns of ref, and compares 8 to 2 took the default at residues up to 4 ps (the sign compare at -3.4 ps). At fast the resolve time was 2.9 ns and the residues below compare 5 no longer shrank from stage to stage (final residues of up to 3.5 ps in a 1 ps region), so steps were still partial. The typ run was not read.

## Still open

- The forced default does not always win. A compare that has started to tip towards d when its deadline arrives finishes the other way well after it (288 ps against a deadline of 129 ps at -0.38 ps, typ), and the step it steers is partial: the sign step came out 56 ps instead of 113 ps there. That is the fault the deadline was meant to remove, and it appears in every stage at residues under about 2 ps. A select that is sampled at the deadline by a latch of its own, with time for that latch to settle before the earlier edge reaches the step, is the next thing to try.
- T6 moves by 5.6 ps and T2 by 2.5 ps with the residue and the decisions before, against 0.5 ps allowed.
- The compare takes 100 to 150 ps at typ for the 3 to 6 ps residues that the sub-binary margins leave, which sets the pipe of every stage. A compare with lighter sense nodes would shorten every stage.
- 692 transistors (822 with the frozen select) cost about 2.4 (2.9) CPU seconds per simulated ns at a 5 ps largest time step (20 to 25 s a conversion), against about 2 s a conversion in the bench's budget.
- The range at fast follows from the steps: about 240 ps at typ with the present weights, and about 170 ps at fast if every step scales with the gate delay (typ over fast about 1.42).
