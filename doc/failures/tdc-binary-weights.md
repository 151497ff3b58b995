# TDC: binary weights on a search whose steps are not binary (partly mended, open)

The logic summed the eight decisions of the first-build TDC with binary weights, and the tdc bench read them as a plain binary number. Its runs of 2026-12-20 (schematic) showed a jump from code 125 to 133 at zero at typ and, beyond about 45 ps, a transfer compressed with jumps of about 10 codes.

We swept tdc_binary (schematic) in development runs at typ, slow and fast, with 273 lags in a fixed random order (0.5 ps apart within plus or minus 40 ps, 10 ps apart out to plus or minus 600 ps), and fitted the lag by least squares against the decisions over every point that was not saturated. The fitted time of each decision is far from binary ratios:

| corner | q1 | q2 | q3 | q4 | q5 | q6 | q7 | q8 | rms error |
|---|---|---|---|---|---|---|---|---|---|
| typ | 3.5 | 6.7 | 8.7 | 15.1 | 19.9 | 61.8 | 67.6 | 170.2 | 4.6 |
| slow | 4.5 | 10.3 | 12.8 | 22.5 | 26.7 | 88.4 | 97.8 | 252.4 | 5.8 |
| fast | 1.1 | 4.0 | 6.4 | 11.2 | 12.9 | 46.3 | 49.8 | 124.7 | 3.4 |

All values are in ps. q7 and q6 weigh nearly the same, and so do q5 and q4, because each stage's step depends on the decisions before it (see the note "TDC: few codes and a gap within 40 ps of zero"). Near zero q1 is q2 inverted at 84 to 97% of the points.

We scaled the fit to whole half steps, with the full scale kept odd so that no estimate is zero, and moved single weights by one or two where that gave fewer reversals and narrower flats within plus or minus 40 ps over the three sweeps together. The result is {0, 1, 3, 5, 9, 12, 39, 44, 110} (q0 to q8), full scale 223. Its half step near zero is 1.44 ps at typ, close to the 1.38 ps of the binary reading, so the logic's gains keep about the same loop gain there. Over the unsaturated span of the sweeps the rms distance of the reading from a straight line falls from 12.6, 20.7 and 9.4 ps (binary) to 5.3, 7.3 and 3.8 ps (typ, slow, fast).

The tdc bench (signoff sim, schematic, 2026-12-21) now reads the ports of spice/tdc.sp and decodes them as the logic does. Read from the same waveforms of its final runs, the two weight sets give:

| figure | typ binary | typ fitted | slow binary | slow fitted | fast binary | fast fitted |
|---|---|---|---|---|---|---|
| step_ps | 2.75 | 2.88 | 4.49 | 5.19 | 1.86 | 2.10 |
| gain_coarse_ps | 2.59 | 3.09 | 3.90 | 4.55 | 1.93 | 2.29 |
| jump_zero_ps | 22.0 | 17.3 | 18.0 | 5.2 | 14.8 | 12.6 |
| nonmonotonic | 3 | 3 | 3 | 3 | 6 | 6 |
| flat_ps | 10.0 | 10.0 | 13.0 | 13.0 | 8.0 | 8.0 |

Still open:

- No weight set removes the reversals or narrows the flats, because they come from the decisions themselves. A near tie in one compare releases the later stages late, so a single lag reads the decisions of a lag several steps away (at -0.5 ps at typ the sweep read those of -38 ps), and q2 and q1 agree for a point or two where q2 changes.
- The decisions on either side of zero differ by corner (01111101 to 10000101 at typ and fast, 01111110 to 10000010 at slow), so no one sign weight makes the step across zero small at all three corners.
- A line fitted through the reading within plus or minus 40 ps crosses zero at -5.1, -8.3 and -4.3 ps of lag in the bench runs (typ, slow, fast), since the patterns either side of zero are not complements of each other. The complement of a pattern always reads the negative of its value, so no weight set can move that crossing.
- With q1 at no weight, {0, 0, 2, 5, 10, 12, 39, 44, 111}, the same waveforms read 2, 2 and 3 reversals with flats of 10.0, 14.0 and 9.1 ps. That set is not taken: the pattern 11111110 then reads full scale, so the positive range at fast falls to 200 ps, and its finest weight of 2 half steps fails the block model's test that its ideal TDC reads a lag to within one half step.
- The bench no longer sweeps plus and minus 600 ps, which were saturated at every corner as plus and minus 550 ps are, and leaves the two tie-cell ports unloaded, so its CPU time stays at that of the old bench. The new sweep order reads a resolve time of 3.10 ns at slow (at +8 ps after a cycle at +3 ps), where the order before read 2.98 ns. The eight slowest cycles at slow, all within 40 ps of zero, take 2.96 to 3.10 ns against the specification's 3 ns. The weights have no part in this.

Once the TDC took its inputs as edges, the sign weight was raised to 112, because with 110 the reading at slow changed sign about 12 ps below the sign compare (tdc-edge-inputs.md).
