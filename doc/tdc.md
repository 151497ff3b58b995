# TDC

The TDC is a nine-compare semi-vernier binary search. ref and div each set an edge latch in spice/tdc.sp, and the two latch outputs run through nine stages in two generated leaf cells, tdc_coarse (the sign compare, three stages of whole buffer delays and the first vernier stage) and tdc_vernier (three vernier stages and the last compare). scripts/tdc_schematics.py writes both schematics and their symbols from its tables.

## Stage

Every stage has the same parts, mirrored on the r and d paths:

- an edge-footed compare: footers gated by r<k> and d<k>, a cross-coupled pair, and a precharge pmos on each sense node gated by its own input
- a select latch (lr<k>, ld<k>) that follows the compare while its window is open and holds after it
- an armed signal a<k>, the NOR of r<k> and d<k>, and a deadline chain from a<k> to the window enable en<k>
- a pipe of four inverters on each path from the compare input to the step element
- a step element in which the later edge takes the fast branch

While a stage is re-armed (both inputs low) both latch nodes are held low and the latch's pmos headers are off. From the first edge each latch node is pulled down through the window while the sense node on its own side is high, so the side whose sense node falls rises. ld<k> high means d was earlier. The window device sits next to the latch node, so a compare that decides after the deadline reaches nothing but an off drain. The pmos on lr<k> is stronger than the one on ld<k>, so a compare still undecided at the deadline leaves r earlier, which the redundancy absorbs. The selects sel<k> (d path, high when r was earlier) and selb<k> (r path) come from the latch nodes through one inverter each, and the code bit q<k> is latched from selb<k>, so the bit always says what the step did.

Coarse stages steer with an AOI21 per path: the edge passes at once where its select enables the fast branch, and otherwise after a branch of two inverters whose size sets the step. Vernier stages give the later edge's inverter an extra pull-down leg. Each path carries the same devices whatever was selected.

| stage | compare | step element | target step at typ (ps) |
|---|---|---|---|
| 8 | sign | two inverters, L = 0.24 um | 92 |
| 7 | coarse | two inverters, L = 0.16 um | 52 |
| 6 | coarse | two inverters, 0.45 um nmos | 27 |
| 5 | coarse | two inverters, 1.5 um nmos | 18 |
| 4 | vernier | leg of 1.35 um | 9 |
| 3 | vernier | leg of 0.75 um | 5.3 |
| 2 | vernier | leg of 0.55 um | 3.3 |
| 1 | vernier | leg of 0.4 um | 3.3 |
| 0 | last | none | |

The last compare's latch closes after the longest deadline, and done rises two inverters after it. The output latches are transparent while ref is high and close as ref falls, when the logic captures the code.

## Ports

| port | direction | meaning |
|---|---|---|
| ref, div | in | reference and divider edges |
| q8 | out | sign, 1 when div lags |
| q7 to q0 | out | decisions of the later compares, 1 when the r path was earlier |
| done | out | the last compare's window has closed |

## Figures

Development probes on the schematic (2026-12-22, 2 ps largest step, five to ten lags each) gave the steps and times in doc/failures/tdc-select-latch-resolve.md. The sum of the steps gives a range of about plus or minus 215 ps at typ, short of the 250 ps row. With the sign step at most the range of the stages after it, nine compares at these radices reach about 65 finest steps either side, and 250 ps at fast with a step under 6 ps at slow needs about 98.

The tdc bench results are in doc/tdc_bench.md.
