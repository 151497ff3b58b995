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
- Both loop decks take a 16 ps largest step with trtol 7 in place of 8 ps with trtol 1 (below), about half the points.
- The bench prints the CPU seconds of the DCO runs with the sweep, of the held-open runs and of the closed runs.

The 10 counted cycles of lock already begin at the first compare, and the preset put the first divider edge within 5 to 11 ps of its reference edge in the fast and slow runs below, so there are no settling cycles to cut (the typ run missed by a ring cycle, see the end of this note). The cycles before the first compare carry the supply ramp, the two held codes and the divider restart, and the closed run must repeat them so that its restart lands where the held-open run measured it.

## Time step

Comparison runs of the held-open deck at fast (2026-12-21, schematic, band 2, codes 133 and 139, the reset gains, 84 ns, on a shared machine). The gain is the frequency step from code 133 to 139. The spread is that of the ring's period over the reference cycle after the release, which the spur and jitter rows measure.

| largest step | method | trtol | points | CPU (s) | code 133 (GHz) | gain (MHz) | restart offset (ps) | spread (ps) |
|---|---|---|---|---|---|---|---|---|
| 4 ps | trap | 1 | 21261 | 1149 | 2.48828 | 15.69 | -978.1 | 2.45 |
| 8 ps | trap | 1 | 11725 | 862 | 2.48626 | 15.47 | -1216.7 | 5.36 |
| 8 ps | Gear | 1 | 15728 | 1173 | 2.48388 | 15.37 | -909.0 | 2.73 |
| 16 ps | trap | 7 | 5652 | 381 | 2.47558 | 15.69 | -922.0 | 2.42 |

ngspice sets trtol to 1 for the whole circuit when a deck holds XSPICE devices (the logic's d_cosim), unless the control variable xtrtol is set. With trtol 1 the truncation error holds the step near 8 ps, so a 12 ps largest step alone was no faster over the first 27 ns, and a 16 ps step with trtol 2 reached 63 ns only about 5% sooner (both stopped part way).

Against the 4 ps run, the 8 ps trap run of the loop bench's setting ran the ring 0.08% slower, its gain a code 1.4% lower, and it doubled the spread of the period after the release. With the mean period of each window removed, its edges differed by up to 2.2 ps. The 16 ps run with trtol 7 ran the ring 0.5% slower, but gave the same gain a code and the same spread, and its edges differed by 0.43 ps over the cycle after the release and by 0.6 and 1.2 ps over the two 14 ns held windows. The comparison lines up edges by time, so part of those differences is the shift of the ring's phase between runs. The bench takes the 16 ps step with trtol 7 for both loop decks. The held-open run sees the same slower ring as the closed run, so the preset takes up the 0.5%. Whether the 4 ps run is itself settled was not checked with a finer one.

The spur and jitter figures of earlier cycles runs with the 8 ps step and trtol 1 may hold a part of the doubled spread.

A closed run that stalls with trap still takes the held-open run again with Gear. The Gear run put the first divider edge 308 ps from where the trap run of the same step put it, so a Gear closed run cannot use a trap preset.

## Runs of the bench

Runs through signoff sim on 2026-12-21 (schematic), one worker for the loop decks:

| corner | loop decks | DCO and sweep (s) | held-open (s) | closed (s) | total CPU (s) | wall (min) |
|---|---|---|---|---|---|---|
| fast | 8 ps, trtol 1, trap, the former bench | 319 | 876 | 2272 | 3430 | 58 |
| slow | 8 ps, trtol 1, held-open trap stalled at 67.95 ns, both runs Gear | 140 | 1071 | 2012 | 3223 | 55 |
| fast | 16 ps, trtol 7, trap | 152 | 374 | 1154 | 1680 | 27 |
| typ | 16 ps, trtol 7, trap | 133 | 339 | 1012 | 1484 | 24 |

The held-open CPU of the slow run holds the stalled trap attempt. At fast the present bench costs 49% of the former one. Our aim of 1200 CPU seconds a corner is not met: the closed run alone takes about 1150, and its 29 cycles are the 9 before the first compare that repeat the held-open run, the 10 counted cycles of lock, the 8 after the step and the 2 of the loop's delay that the correction-sign row reads.

The typ run started 376.5 ps from lock, about one ring period: its first divider edge after the release came a ring cycle later than the held-open run's restart offset, moved from code 152 to the preset's 155, put it. Its jitter (76.78 ps) and model error (568%) are those of a loop pulling in, not of a loop in lock. The move of the restart offset to another code assumes the ring makes the same number of cycles from the load to the first divider edge, which fails when the release falls near a ring edge. Mended on 2026-12-22 by held-open runs at the held code itself (cycles-start-in-lock.md).

After the TDC took its inputs as edges and the loop deck's drives moved to the die ground, the bench ran again at every corner (signoff sim 2026-12-21, schematic, 16 ps step with trtol 7, three corners at once on a shared machine):

| corner | start error (ps) | count error | wrong sign | model error | spur (dBc) | dj (ps) | total CPU (s) | wall (min) |
|---|---|---|---|---|---|---|---|---|
| typ | 377.7 | 0 | 1 | 612.6% | -34.8 | 69.8 | 1385 | 22 |
| slow | 20.2 | 0 | 2 | 31.5% | -26.0 | 42.9 | 1281 | 21 |
| fast | -7.4 | 0 | 0 | 37.6% | -32.5 | 22.3 | 1666 | 27 |

No run stalled, so slow now runs with trap. The typ run again started one ring period from lock.

## Runs with the held code bracketed

Runs through signoff sim on 2026-12-22 (schematic, 16 ps step with trtol 7, trap, no stall), on a shared machine. Typ ran alone on two workers, slow and fast at the same time on one worker each. Typ is from commit 95bff46, whose gain a code came from the span of the held codes; slow and fast are from 8e92b6b.

| corner | held-open runs | DCO and sweep (s) | held-open (s) | closed (s) | total CPU (s) | wall (min) |
|---|---|---|---|---|---|---|
| typ | 4 | 101 | 774 | 600 | 1474 | 21 |
| slow | 4 | 95 | 637 | 509 | 1241 | 21 |
| fast | 3 | 106 | 599 | 615 | 1320 | 22 |

The closed run now stops half a cycle after the last DAC code that the correction-sign row reads (232.5 ns). The held-open runs cost 150 to 200 CPU seconds each, and the first run's aim missed the bracket at typ and slow, so one more run was needed there. The three corners took 4035 CPU seconds against the plan's 1800.
