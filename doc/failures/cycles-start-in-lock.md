# cycles: the typ runs did not start in lock

The typ runs of 2026-12-21 started 376.5 and 377.7 ps from lock, about one ring period, so their count, spur and jitter figures described a pull-in. The bench took the preset code from one held-open run at two codes, and moved that run's restart offset from the second held code (152) to the preset's whole code (155). The move assumed that the ring makes the same number of cycles from the load to the first divider edge at both codes, which fails when the release falls near a ring edge.

## First fix: a second held-open run at the preset's whole code

We added a second held-open run that holds the preset's whole code through the release, with the same writes as the closed run, so the restart offset is measured at that code and not moved. The typ run of 2026-12-22 (signoff sim, commit 3796932, schematic) started 13.4 ps from lock, but the edge error then fell by about 6 ps a cycle and reached -41.0 ps by the tenth cycle of lock. The codes and edge errors of those cycles put the ring at the target at code 154.6, while the preset was 155.73, more than a code away, and the low gear's proportional path takes up a code only at about 40 ps of error.

The preset was wrong because the DAC's steps are uneven and the first held run read the two codes in different conditions. In the loop deck at typ, with the frequency read after the release:

| code | 152 | 154 | 155 | 156 |
|---|---|---|---|---|
| GHz | 2.49368 | 2.49878 | 2.50168 | 2.50184 |

The step from 155 to 156 (0.15 MHz) is a twentieth of the step from 154 to 155 (2.91 MHz), and the line through codes 146 and 152 (1.77 MHz a code) did not predict either. Code 146 was read before the release and code 152 over a window that holds the release.

## Fix

The bench now holds each candidate code through the release in a run of its own and reads its frequency after the release, from 0.5 ns after it to the run's end (28 ring edges). The first run aims with the line from its pre-release code, and further runs, two at a time on two workers, go on until two adjacent codes bracket the target. The preset lies between them, and the closed run holds the lower one until the modulator starts, so the restart offset is the one measured at that code.

The typ run of 2026-12-22 (signoff sim, commit 95bff46, schematic) held codes 152, 155, 156 and then 154, took the preset 154.42 between 154 and 155, and started 7.7 ps from lock. The edge error stayed within -7.7 and +13.3 ps over the ten cycles of lock, and the codes and errors of those cycles put the ring at the target at code 154.54. That run took its gain a code for the trimmed gains from the span of its held codes (2.04 MHz a code), which the bench no longer does (cycles-dac-steps.md). The extra held-open runs cost about 470 CPU seconds at typ (cycles-bench-cost.md).

The bench prints the first compare's edge error as `start_error_ps` and stops with a failure when it exceeds 20 ps.
