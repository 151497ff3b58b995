# TDC

The TDC is a nine-compare semi-vernier binary search. Edge latches in spice/tdc.sp turn the rising edges of ref and div into two held edges, and the search runs on them through two generated leaf cells: tdc_coarse (the sign compare q8, three stages of buffer delays and two vernier stages) and tdc_vernier (three vernier stages, the last compare q0 and done). scripts/tdc_schematics.py writes both cells and their symbols. The cells have 534 transistors (322 and 212).

| port | direction | meaning |
|---|---|---|
| ref, div | in | reference and divider edges, rising |
| q8 | out | sign compare, 1 when div lags |
| q7 to q0 | out | stage decisions, 1 when the stage saw div lag |
| done | out | the last compare has decided |
| vdd, vss | supply | |

The outputs are latched while ref is high and hold from the fall of ref, where the logic captures them, until the next rise. Both edge latches are cleared together after ref falls, and the clear re-arms every stage.

## Stages

Every stage k has its two compare inputs r<k> and d<k> and drives r<k-1> and d<k-1>:

- An edge-footed compare (footers 3 um, cross pair 1.5 um, precharge 0.3 um) with a skewed inverter on each sense node (1.2 and 0.6 um). Their outputs sel<k> (r earlier) and selb<k> (d earlier) stay low while the compare is undecided, and one rises once it has decided. The compare is a latch, so a decided select holds until the re-arm.
- gob<k>, the NOR of the two selects, falls once the stage has decided.
- A pipe of three inverters (0.3 and 0.6 um, L = 0.28 um) on each path, ending in a release gate (a NOR of the pipe end and gob<k>). An edge passes at once when the compare has decided and waits for gob<k> otherwise.
- The step after the release gates. In stages 8 to 6 it is an OAI21 whose slow branch is two inverters, and in stages 5 to 1 a vernier inverter with an extra pull-down leg. The later edge takes the fast branch or the leg, so the residue shrinks by the stage's step.
- A weak nmos (0.15 by 1 um) on sr<k>, on while gob<k> is high and either pipe has reached its second inverter, so a compare that never decides takes the default (r earlier).

The code bit is latched from selb<k>, and done is the latched inverse of gob0.

A residue larger than the stage's margin delta_c is decided before the pipe ends and passes the release gates unchanged. A smaller one is released at gob<k>, on both paths together or on the later path only, so the stage keeps the step that its select says and drops at most delta_c of residue. The transfer stays monotonic, and the reading is compressed by at most delta_c next to each of the stage's ties.

Both paths carry the same devices and loads. The two kick timers drive equal devices side by side at the foot of the kick, and a dummy drain of the kick device sits on sd<k>.

## Figures

Development probes outside signoff on the schematic of commit b0b2ff4 (2026-12-22, ref and div through 100 ohm with 50 ps edges, 2 ps largest time step, five lags between -20 and 20 ps):

| figure | typ | slow | fast |
|---|---|---|---|
| margin delta_c (ps) | about 2 | about 4 to 5 | about 1.5 to 2 |
| stage time, coarse / vernier (ps) | 394 to 438 / 320 to 362 | 560 to 638 / 465 to 584 | 288 to 314 / 228 to 258 |
| done after ref (ns) | 3.25 to 3.34 | not final at capture | 2.30 to 2.38 |

Stage steps from the stage cycles of the tdc bench at typ (`signoff sim`, commit b0b2ff4, 2026-12-22, schematic), read from the waves of its main run with the bench's own stage-table functions after the bench stopped at its first window (failures/tdc-bench-first-window.md), by the stage's own decision:

| stage | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 |
|---|---|---|---|---|---|---|---|---|
| decision 1 (ps) | 109.67 | 63.46 | 45.67 | 11.88 | 5.04 | 4.34 | 3.81 | 4.18 |
| decision 0 (ps) | 108.82 | 64.13 | 47.32 | 13.51 | 6.30 | 5.19 | 3.79 | 3.90 |

Stage 6's step is larger than the range of the stages after it (about 33 ps), so readings saturate in the later stages over about 13 ps next to each of stage 6's ties, near plus and minus 45 ps of lag.

The code resolves too late at every corner, because a stage costs the compare's decision at its margin (about 210 ps at typ) plus about 130 ps for the release gate, the step and the restoring inverter (doc/failures/tdc-release-gate.md).

Rows of the tdc bench, with the weights in the tree, read from the waves of its main runs with the bench's own reading functions (`signoff sim`, schematic, 2026-12-22; typ from the run on commit b0b2ff4, which stopped at its first window, and fast and slow from the runs on commit a36c78b before their range search and reference run had ended):

| figure | typ | slow | fast | row |
|---|---|---|---|---|
| step_ps | 3.74 | not resolved | 2.69 | under 6 |
| nonmonotonic | 3 | not resolved | 5 | 0 |
| flat_ps | 13.5 | 40.5 (sign only) | 13.0 | under 6 |
| jump_zero_ps | 3.74 | not resolved | 5.38 | under 6 |
| wrong_signs | 1 (+3.9 ns, div 0.48 ns) | 1 (-3.9 ns, div 0.3 ns) | 1 (+3.9 ns, div 0.48 ns) | 0 |
| resolve_ns | 3.43 | 3.87, done low at capture | 2.55 | under 3 |

The flats of 13 ps at both ends of the sweep (31 to 40 ps of lag) come from stage 6's step exceeding the range behind it. At slow done is low at every capture, so the logic reads the sign compare at full scale in every cycle.
