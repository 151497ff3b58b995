# cycles: CPU time of a corner (open)

The cycles bench took 3430 CPU seconds at fast (signoff sim, 2026-12-21, schematic, before the TDC's input widening), so three corners would take CI past five CPU hours. The run's files show where the time went:

| run | simulated | CPU (s) |
|---|---|---|
| TDC sweep | 11 compares at a 25 ps step | 67 |
| DCO, three bands at mid-code | 18.5 ns | 119 |
| DCO, four more codes of the chosen band | 23.5 ns | 133 |
| loop deck held open | 84 ns | 876 |
| closed loop | 236 ns, 29 reference cycles | 2272 |

The two loop decks cost about 10 CPU seconds a nanosecond. Each time point of the whole loop costs about 26 ms, and the runs took a point every 7.2 ps on average against a largest step of 8 ps.

What we changed:
- The preset takes from the DCO curve only the code at the target, interpolated between the two codes around it. The bench now runs, after the ladder, only the chosen band's middle code if the ladder lacks it and then one code at a time outward towards the target, usually a single code. The interpolated code is the same as with all five codes, because the interpolation is piecewise linear.
- The held-open run stops half a reference cycle after its first compare (80 ns in place of 84 ns). Nothing after the first divider edge was used.
- The bench prints the CPU seconds of the DCO runs with the sweep, of the held-open runs and of the closed runs.

The 10 counted cycles of lock already begin at the first compare, and the preset puts the first divider edge within a few picoseconds of its reference edge, so there are no settling cycles to cut. The cycles before the first compare carry the supply ramp, the two held codes and the divider restart, and the closed run must repeat them so that its restart lands where the held-open run measured it.

## Time step

Comparison runs of the held-open deck at fast (2026-12-21, schematic, band 2, codes 133 and 139, the reset gains, trap, 84 ns, on a shared machine):

| largest step | trtol | points | mean step (ps) | CPU (s) | code 133 (GHz) | code 139 (GHz) | restart offset (ps) |
|---|---|---|---|---|---|---|---|
| 8 ps | 1 | 11725 | 7.16 | 862 | 2.48626 | 2.50173 | -1216.7 |
| 16 ps | 7 | 5652 | 14.9 | 381 | 2.47558 | 2.49127 | -922.0 |
| 8 ps, Gear | 1 | 15728 | 5.34 | 1173 | 2.48388 | 2.49924 | -909.0 |

ngspice sets trtol to 1 for the whole circuit when a deck holds XSPICE devices (the logic's d_cosim), unless the control variable xtrtol is set. With ngspice's usual 7 and a 16 ps step the run cost 44% of the points, but the ring ran 0.42% slower, and with the mean period removed its edges moved by up to 1.5 ps within a held window and 1.9 ps in the cycle after the release. The spread of the ring's period over that cycle, which the spur and jitter rows measure, fell from 5.36 to 2.42 ps, so that setting would weaken the bench. Two more settings were stopped part way, because they saved too little to be worth a comparison. A 12 ps largest step with trtol 1 was no faster than 8 ps over its first 27 ns, because the truncation error already holds the step near 8 ps. A 16 ps step with trtol 2 reached 63 ns about 5% sooner than the 8 ps run. The bench keeps the 8 ps step and trtol 1.

A closed run that stalls with trap still takes the held-open run again with Gear. The Gear run of the same deck (last row) ran the ring 0.1% slower and put the first divider edge 308 ps later, so a Gear closed run cannot use a trap preset. Gear also smooths the ring's period within a reference cycle much as the coarse trap run did: with the mean period removed its edges moved by up to 2.2 ps, and the spread of the period in the cycle after the release was 2.73 ps against 5.36 ps. A corner whose runs were taken with Gear (slow, where the held-open run stalls with trap at 67.95 ns) therefore reads a smaller spur and jitter than trap would give.
