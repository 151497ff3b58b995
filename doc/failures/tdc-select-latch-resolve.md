# TDC: select latches closed at a deadline resolve too late (open)

This is the fourth nine-compare design. Each stage's compare drives a small select latch through window devices that stay on until the stage's deadline, so a compare that decides after the deadline can no longer move the select. The cells are in the history at commits 8eeb4c3 and 5a7f7c6 (generator scripts/tdc_schematics.py there), not in the tree (628 transistors, 384 in tdc_coarse and 244 in tdc_vernier). The selects now settle the same way in both directions, and every coarse step and the finest steps agree within a few tenths of a picosecond between directions. The resolve time does not meet its row, and the two vernier stages after a near tie still take partial steps.

## What was tried

We ran development probes outside signoff on the schematic (2026-12-22, ref and div through 100 ohm with 50 ps edges, div 0.3 ns wide, 2 ps largest time step, trap), which read every stage's residue from the saved edges of r<k> and d<k>.

- Sense inverters on the compare and nmos set legs into a latch preset to r earlier (first cut). The preset device held the latch until the first edge had passed a NAND of the pipe taps and an inverter, about 160 ps at typ, and the deadline closed about 240 ps after the first edge, after the pipe end. The latch never took a d decision (q8 to q0 read 100000000 at every lag).
- The deadline taken from a NOR of the compare inputs, sense inverters and set legs. A d win moved the latch node only to 0.96 V before the window closed (25 ps of overlap between the sense inverter's output and the window), so every compare read r earlier.
- Latch pull-downs gated by the sense nodes themselves, the window opened by a NOR of the armed signal and the deadline. The window opened 54 ps after the first edge and closed 32 to 106 ps later, and the latch pmos was too strong for the pull-down, so the latch again never left its default.
- A shared header on the latch. The losing side's pull-down drew the header's current through the winning side's pmos, so the winning node rose only as the window closed (100 ps for 0.6 V at typ).

The transient also stopped twice with "timestep too small" at a PWL breakpoint of div that fell exactly on the probe's 2 ps step grid, 3 ps before one of ref. The same deck ran through with the breakpoint moved by 0.5 ps, without the output loads, or at a 1 ps step with a 3 ps limit, so this is the simulator's breakpoint handling, and the probes since use lags off that grid. The bench's own steps are different and were not seen to stop.

## Design at 8eeb4c3

The latch nodes lr<k> and ld<k> are held low while the stage is re-armed, with their pmos cut off by one header a side gated by the armed signal a<k>, so the latch draws no current between conversions. From the first edge each node is pulled down through the window while the sense node on its own side is high, and the side whose sense node falls rises. The pmos on lr<k> is 50% stronger, so a compare still undecided at the deadline leaves r earlier. The selects and the code bit come from the latch through one inverter each.

At typ (probe of commit 8eeb4c3's cells with the lean of 0.15, five lags) the steps were 91.5, 51.5 to 52.8, 26.2 to 27.3, 17.4 to 18.9, 9.1 to 9.2, 4.8 to 6.3, 3.5 to 4.0 and 2.8 to 3.0 ps on stages 8 to 1. Stage 8 stepped 75.3 ps and stage 3 only 0.7 to 1.3 ps where their input residue was under 0.5 ps. There the latch regenerates from a runt for 110 ps after the deadline and its select settles after the earlier edge has reached the step element. The lean was then raised from 0.15 to 0.75 um of pmos. The sign compare's latch settled 122 ps after the first edge for a decided compare, and each stage takes about 250 to 280 ps at typ, so the code resolved 2.83 to 2.91 ns after the later edge at typ. At slow each stage took about 390 ps, stage 0 was not reached and done was low at the capture, 4.06 ns after the later edge.

## Why it stays open

The chain from the first edge to a settled select is the compare (40 ps for a large residue at typ, 70 to 100 ps near a stage's margin), the latch node's rise through two pmos in series (about 25 ps), and the select inverter (20 to 30 ps). The pipe must outlast that chain plus the regeneration of a runt at the deadline, so a stage cannot be shorter than about 220 ps at typ with these devices, against the 130 to 180 ps of the timing plan. A latch whose nodes rest high and fall through nmos, and a compare with a lighter sense node, are the next things to try.

## Shorter pipes and deadlines

Commit 5a7f7c6 shortens the coarse and vernier pipes and every deadline, so that the last compare decides before the capture at slow. In probes of its cells (2026-12-22, same settings) the code resolved 2.58 to 2.59 ns after the later edge at typ and 3.69 to 3.80 ns at slow, with done high at the capture. The steps at slow were 124 to 126, 69.7 to 71.3, 37.3 to 38.2, 24.9 to 26.5, 12.7 to 13.0, 6.4 to 8.8, 4.1 to 5.0 and 3.4 to 3.7 ps on stages 8 to 1. In a slow sweep from -10 to +10 ps in 2 ps steps the lags -10, -8 and -6 ps read one code, because stage 3 stepped only 3.3 ps at a residue of -2.3 ps and the last compare took the default at -0.79 ps. The latch's lean towards r moves the last compare's code edge by more than the 0.4 ps allowed at slow, so the last two stages need a latch without a lean and a longer window.
