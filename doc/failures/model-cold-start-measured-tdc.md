# model: the RTL's cold start on the measured TDC ends in cal_fail (open)

The model bench used to run the RTL's cold start around an ideal binary-search TDC built from the measured step, range and coarse slope, with a resolve time of 3.0 ns typed in, and around one band's curve at 2.5 GHz moved to the other ratios by one measured band ratio. Lock then came in 8.9 to 10.1 us at every corner. The bench now gives the RTL the TDC as swept at the corner and the bands measured at the corner:

- The TDC is swept through `spice/tdc.sp` in two decks at 105 lags, 1 ps apart within plus or minus 40 ps and 5 to 40 ps apart out to plus or minus 300 ps. The decisions q8 to q0 and done are read at the logic's capture (the fall of ref), and the cold start looks up the row nearest to each lag. A lag past the end of the table reads full scale, and a divider edge later than the capture less the resolve time leaves only the sign compare decided, with done low.
- The resolve time is the longest time from the later input edge to the last output transition before the end of the hold, over the sweep.
- Every band whose mid-code frequency brackets one of the four targets is measured at codes 0, 128 and 255. A first transient runs mid-code in the two bands that should bracket 2.0 and 2.75 GHz, and a second one every code still needed (a third would run only if a measured mid-code moved a bracket onto a band not yet run). Bands outside the measured ones take the curve of the nearest measured band, moved by the measured band ratio.

The run folder keeps the TDC table (`tdc_table.csv`, in the form that the logic bench reads), each point's reading and resolve time (`tdc_sweep.csv`) and the bands (`dco_bands.csv`).

## Runs

With these blocks the cold start ends in cal_fail at every ratio at typ and at three ratios of four at slow. At fast it locks at every ratio.

| corner | TDC step, least squares within +-40 ps | widest flat within +-40 ps | resolve time | bands measured | cold start |
|---|---|---|---|---|---|
| typ | 2.54 ps | 10.0 ps | 2.12 ns | 5 to 10 | cal_fail at cycle 1341 at every ratio, both acquisitions timed out |
| slow | 4.51 ps | 14.0 ps | 3.20 ns | 11 to 15 | lock at 9.00 us at N = 18; cal_fail at N = 16, 20 and 22, both tracking periods timed out |
| fast | 1.96 ps | 6.99 ps | 1.52 ns | 0 to 4 | lock at 9.83 to 10.06 us at every ratio |

The resolve times agree with the tdc bench's 2.13, 3.20 and 1.54 ns at typ, slow and fast. At fast 2.0 GHz lies below band 0 at mid-code, so the search ends in band 0, which reaches it at code 87.

Where the loop locked, the trimmed low gear gave 4.58 MHz with 0.44 dB of peaking at slow (N = 18), and 4.02 to 4.64 MHz with at most 0.46 dB at fast. The high gear peaked by 1.81 dB at slow and at most 1.90 dB at fast. The phase step and the jitter estimate run on the loop trimmed at N = 20, so they are printed at fast only: a 100 ps step left at most 2.93 ps over its last 64 cycles on the measured transfer, and the jitter estimate was 3.62 ps.

Runs: model bench, `signoff sim` at commit d3ed1dd, 2026-12-21 (schematic, the binary TDC of `spice/tdc.sp`, the RTL split into sequencer, filter, trim and lock detector), typ and slow on one worker each and fast on two.

An earlier run of the same bench on the RTL before that split (commit 6c66dc8 at typ, e298ce6 at slow and fast, 2026-12-21) gave the same figures at typ and fast and locked at slow at N = 18 and 20 (8.83 and 8.59 us). The slow run's trimmed loop at N = 20 then gave 4.57 MHz, a step residual of 2.78 ps and a jitter estimate of 3.04 ps. The present RTL chooses band 14 at code 102 for N = 20 at slow instead of band 13 at code 228, and its trim there sets a lock window of 4 half steps instead of 5.

## Cause at typ

Near zero the measured transfer has no reading between -5 and +11 half steps. It reads -5 from -11 to 0 ps, then +11 from +1 ps (a jump of 16 half steps within 1 ps), and -11 at the single point at -1 ps. The acquisition hands over to the trim only after 16 cycles in a row within its threshold of 10 half steps whose summed error is within a quarter of the threshold (40 half steps). The loop pulls in and then dithers between -5 and +11, so that the readings average near zero: in the last 128 acquisition cycles at N = 20 the logic read -5 87 times, +11 39 times and -11 twice. Every run of 16 readings inside the threshold is a run of -5, whose sum of -80 fails the mean test, and any +11 restarts the run. Both acquisitions time out after 256 cycles, and the sequence sets cal_fail.

## Cause at slow

At slow the reading near zero jumps from -1 to +5 half steps. The acquisition hands over and the trim runs, and the trim converts plus or minus 10 ps into a lock window of 4 half steps at N = 16, 20 and 22 and 5 at N = 18. With a window of 4 every +5 reading is outside, and the loop read +5 in 41 to 44 of the 256 tracking cycles. The lock count forgives two readings outside the window in its 64 cycles, so lock never comes, both tracking periods time out, and cal_fail is set. With a window of 5 the +5 readings count as inside, and lock came.

At fast the jump at zero is 8 half steps (from -1 to +7), inside the acquisition's threshold, and the trimmed window held the loop's readings.

## What stays open

No limit or threshold of the logic was changed for these runs. The cure is a TDC without the jump and the flat at zero (the plan's nine-compare TDC, at most 6 ps of flat within plus or minus 40 ps). Once the cold start locks at N = 20 at every corner, the bench prints bandwidth, peaking, step residual and the jitter estimate there again.

## CPU

CPU seconds by the bench's own count at commit d3ed1dd: 502 at typ (DCO 124, TDC 172, ring noise 200, logic 7), 454 at slow (DCO 104, TDC 179, ring noise 164, logic 7) and 383 at fast (DCO 116, TDC 156, ring noise 104, logic 7), 1339 for the three against the plan's 1,400. The TDC sweep costs about 1.6 CPU seconds a lag, and the bands about 7 CPU seconds a point in their two transients.
