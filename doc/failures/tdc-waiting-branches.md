# TDC: waiting branch gates resolve too late at slow, and the vernier steps depend on the decision before (open)

In this design (in the history at commit 7ef07ac, generator scripts/tdc_schematics.py there, not in the tree) both edges of a stage wait at their branch gates until the compare has decided, and the earlier edge then takes the long branch. A late decision costs residue but never a step, so the transfer stays monotonic. Two faults remain.

## Resolve at slow

We ran development probes outside signoff on the schematic of commit 2f8e2d3 with the narrow stacks of its first sizing (0.345 to 0.71 um) (2026-12-22, ref and div through 100 ohm with 50 ps edges, 2 ps fixed time step, trap, lags of -20, -3.5, -0.5, 0.5, 3.5 and 20 ps after one warm cycle). Times are from ref.

| figure | typ | slow |
|---|---|---|
| r8 after ref (ps) | 126 | 178 |
| compare decided after r8, residue 20 / 3.5 / 0.5 ps (ps) | 108 / 146 / 189 | 158 / 237 / kick |
| pipe, r8 to its end (ps) | 182 | 262 |
| stage 8, r8 to the short branch's output (ps) | 282 | 410 |
| resolve after the later edge (ns) | 2.71 to 2.94 | 3.88 to 4.21 |

A stage costs its pipe, which must outlast the compare's decision of a residue of 1 to 2 ps, two gate delays and its own step. The compare's decision time grows 1.6 to 1.7 times from typ to slow against 1.45 for an inverter pair, so the pipe that gives a loss near 2 ps at slow is close to 190 ps at typ, and eight stages at about 400 ps at slow come to about 3.9 ns. At slow and a lag of -0.5 ps the sign compare waits for its kick and done was still low at the capture. The branch gates cost about 100 ps at typ in stages 8 and 7 (NAND2 and join) and 60 ps in the vernier stages (dynamic gate and inverter), which is not where most of the time goes. Only a faster compare, whose decision of a 1 ps residue takes well under 150 ps at slow, brings the code under 3 ns.

## Step dependence

The tdc bench's sweep at typ on commit 2f8e2d3 (the run stopped at its range search, see below) gives these mean steps, split by whether the same edge was also the earlier one at the stage before. The stage residues are read at VDD/2 from the sweep's waveforms.

| stage | same edge earlier before (ps) | other edge earlier before (ps) |
|---|---|---|
| 5 | 24.8 | 18.4 |
| 4 | 14.7 | 10.1 |
| 3 | 5.9 | 4.1 |
| 2 | 3.6 | 2.7 |
| 1 | 2.9 | 2.7 |

The edge that fell through a narrow stack leaves its stage with a slower rise, and the next stage's pipe and compare then see it later than its VDD/2 crossing says. The error is about a fifth of the step before, far over the 0.5 ps of the dependence row. The coarse stages, whose steps are whole inverter pairs behind the long NAND and whose outputs come from the same join, show none (33.2 ps both ways in stage 6, which follows stage 7's pairs). A vernier step made in the same way, a NAND followed by a pair whose middle node carries the step load and a matched pair in the short branch, would remove it at a cost of about 60 ps a stage.

## Done held over the re-arm

The first bench run at typ stopped in its range search with "the window from 222 ns never raised the step limit". done was latched high from the capture until ref opened the output latches again, so a window that starts at a div edge long before ref began with done high. The re-arm of stage 8 (r7 low) now clears the done latch's node, about 0.3 ns after the capture.
