# TDC: kicked compares regenerate slowly, stage 5 has no margin and the steps depended on their direction (open)

This design is in the history at commit 0079167 (generator scripts/tdc_schematics.py there), not in the tree. In it the compare is the frozen select. There is no select latch, and each stage has these parts:

- the 10-transistor compare (cross-coupled pair sr/sd with footers gated by r<k> and d<k>)
- a kick, an nmos stack from sd<k> to ground gated by sr<k> and by the stage's deadline w<k>, with a mirror stack on sr<k> whose lower gate is tied off
- one inverter on each sense node (sel<k> from sr<k>, selb<k> from sd<k>)
- a pipe of a tap inverter and three inverters, where the taps of both paths feed the NAND that starts the deadline

Coarse stages switch with the AOI21 of the first attempt, and vernier stages with a pull-down leg on the later edge's inverter, enabled by the select. The two cells had 562 transistors (344 and 218) in the swept version and have 580 (354 and 226) with the symmetric deadline gate.


We ran the development probe outside signoff on the schematic at commit 23d1441 (2026-12-21). Commit 793c42d later added two wire estimates of 0.3 fF (the deadline NAND outputs and the done node) that the sweep did not have. ref and div came through 100 ohm with 50 ps edges, div was 0.3 ns wide, and the probe used a 5 ps largest time step with trap.

The sweep covered -40 to +40 ps in 1 ps steps at typ and fast, and -13 to +13 ps at slow, with the weights of the typ sweep. Steps are given as r sped up / d sped up, that is q<k> = 0 / q<k> = 1.

| figure | typ | slow | fast |
|---|---|---|---|
| T8 (ps) | 128.0 | 183 | 91.1 |
| T7 (ps) | 77.5 / 78.4 | 107.9 / 108.1 | 53.6 / 54.5 |
| T6 (ps) | 40.4 / 43.1 | 56.9 / 61.0 | 26.9 to 32.5 / 28.8 |
| T5 (ps) | 21.4 / 23.9 to 24.8 | 30.0 to 33.1 / 35.2 | 15.0 to 15.5 / 16.8 to 17.5 |
| T4 (ps) | 4.8 to 5.9 / 7.0 to 9.8 | 6.4 / 10.1 | 3.4 to 4.7 / 5.1 to 6.3 |
| T3 (ps) | 2.6 to 3.7 / 5.5 to 6.2 | 3.8 to 4.8 / 9.2 | 2.0 to 2.8 / 4.1 to 4.8 |
| T2 (ps) | 0.4 to 1.3 / 3.3 to 4.1 | not reached | 0.4 to 1.1 / 2.6 to 3.2 |
| T1 (ps) | 0.8 to 1.1 / 3.6 to 3.8 | not reached | 0.7 to 1.0 / 2.8 to 2.9 |
| widest flat (ps) | 12 | | 8 |
| reversals | 5 | | 5 |
| jump where q8 changes (half steps) | -12 | | -18 |
| resolve after the later edge (ns) | 3.48 to 3.67 | over 4, done never set | 2.48 to 2.59 |
| first select move after capture (ps) | 672 | | 482 |
| CPU (s per conversion) | 13.3 to 14.0 | 13.8 | 13.8 to 14.2 |

No output port moved within 3 ns after capture at any corner, because the output latches close as ref falls. Without them the first select (the sign stage's re-arm) would move 482 ps after capture at fast, so the latches were kept until the logic's clock insertion delay is known. The sum of the direction-averaged steps and half the finest step gives a range of about plus or minus 285 ps at typ and 200 ps at fast.

- **A tie regenerates slowly.** With both inputs high, the sense nodes of a tie settle near 0.55 V. Both latch devices are then close to threshold, and the difference grows with a time constant near 40 ps at typ. A residue of 0.05 ps at the sign compare reached the select inverters' threshold 100 ps after the deadline. The kick's upper gate sits on sr<k> at that same 0.55 V, so it adds little current. It does not speed a tie that already leans to r, and it works against one. Widening the latch pmos to 2 um and the kick to 2 um made this worse (sign select 260 to 410 ps after the first edge, past the 255 ps pipe), so both went back to 1 um. The pipes then had to stay near 250 ps a stage at typ. The code resolves 3.4 to 3.5 ns after the later edge at typ, and at slow the last compares are not reached before capture.
- **The vernier steps depended on the direction.** With identical switches on both paths, the step where r is sped up (q<k> = 0, selb<k> on) was a third to a half of the step where d is sped up. At typ this was 1.15 against 3.64 ps in stage 1, 1.30 against 3.27 ps in stage 2, 3.65 against 5.56 ps in stage 3 and 4.8 against 9.8 ps in stage 4. The waveforms of stage 2 showed the r path slower than the d path by 0.6 to 1.1 ps in the pipe in both directions, an offset that adds to one direction's step and subtracts from the other's. The deadline NAND had tap_r on the upper nmos, whose drain is the output wn<k>, and tap_d on the lower one, so only the r tap carried the Miller load of wn<k> as it rose. Commit b620307 gives the NAND a second stack with the inputs swapped. In a check of nine lags at typ the finest steps then came out at 1.8 to 2.4 ps with r sped up and 2.0 to 3.4 ps with d sped up, and stage 3 at 5.7 against 4.3 to 6.0 ps. The rest of the spread follows the decision before, which still moves a step by up to about 1 ps.
A second typ sweep at commit b620307 (-40 to +40 ps in 1 ps steps, same probe) gave steps of 127.8, 77.2, 41.5, 22.7, 6.0, 4.6, 2.2 and 2.3 ps. The coarse steps now agree in both directions within 0.4 ps. The vernier steps move with the decision before by up to 2.4 ps in stage 4, 1.9 ps in stage 3, 1.0 ps in stage 2 and 0.6 ps in stage 1. With the weights of that sweep it read 9 reversals, a widest flat of 7 ps and a jump of -8 half steps where q8 changes. It resolved 3.57 to 3.71 ns after the later edge, and the first select moved 672 ps after capture. It took 14.6 to 15.1 CPU s a conversion. Slow and fast were not run again at this commit.

- **Stage 5 has no margin.** T5 is larger than everything below it can resolve (R4 is near 17 ps at typ against 22.7 ps), so residues of up to about 6 ps after stage 5 fall outside the vernier range. This gives the flat of 7 ps below zero (code 011100000 from -7 to -1 ps at typ) and adds to the reversals.
- **The sign jump.** The reading falls by 12 half steps at typ where q8 changes, because the steps below it are uneven and their directions do not cancel.

What would mend it, in order:

- A compare that regenerates at a higher common mode, for example with the footers released after the first edge or a stronger pmos pair with less load on the sense nodes. The deadline could then come earlier and the pipes could be shortened.
- Steps rescaled once the directions agree: stage 5 as a vernier stage with a wide leg (near 15 ps), stage 6 on the 0.9 um branch, and vernier legs for 3.3, 3.3, 5.3 and 8.5 ps.
