# TDC: ref and div taken as edges (partly mended, open)

The binary TDC's delay lines carry levels, and each compare after the sign compare re-arms when both of its inputs are low. With the counter's div pulse widened by an OR gate (tdc-narrow-div.md) the falling edge of div still ran down the d line a fixed time after its rising edge, so the d side re-armed during the search and the transfer depended on the div width. The tdc bench (signoff sim, schematic, 2026-12-21) read a flat of 40.5 ps and a step of 37.1 ps across zero at slow, and the model bench stopped there.

In spice/tdc.sp each input now sets a latch (an o21ai with an inverter back to its second input), and the search runs on the two latch outputs. One short pulse clears both latches together. It starts at the fall of ref through an inverter and a nand2b, and its width is set by a dlygate4sd1 (0.09 ns at fast, 0.17 ns at slow). Both inputs of the binary TDC therefore rise through equal cells and fall at the same instant, 0.16 ns (fast) to 0.29 ns (slow) after the fall of ref where the logic captures, and every compare re-arms once a cycle whatever the width of div. div carries a dummy inverter, so both pins see the same cells.

## Results

tdc bench, signoff sim, schematic, 2026-12-21, div 0.3 ns wide at the pins, weights {0, 1, 3, 5, 9, 12, 39, 44, 110}:

| figure | typ, widened | typ, edges | slow, widened | slow, edges | fast, widened | fast, edges |
|---|---|---|---|---|---|---|
| step_ps | 2.80 | 2.86 | 1.55 | 5.37 | 2.06 | 2.05 |
| flat_ps | 10.0 | 10.0 | 40.5 | 13.0 | 8.0 | 6.98 |
| jump_zero_ps | 16.8 | 25.7 | 37.1 | 5.37 | 8.2 | 8.21 |
| nonmonotonic | 6 | 3 | 2 | 3 | 7 | 7 |
| range_neg_ps / range_pos_ps | 350 / 300 | 350 / 300 | 550 / 350 | 500 / 500 | 249.9 / 250.1 | 259.9 / 250.1 |
| resolve_ns | 2.21 | 2.13 | 3.16 | 3.20 | 1.50 | 1.54 |
| zero_ps | | -4.39 | | -7.60 | | -4.19 |
| sign_errors (of 14) | | 0 | | 0 | | 0 |
| cpu_s | | 527 | | 539 | | 514 |

The dead zone at slow is gone. At typ the 0 ps point of the fine sweep read -9 half steps (01111010, the decisions of about -15 ps) after a cycle at +23 ps, so the step across zero reads 25.7 ps, while the patterns either side of zero differ by 12 half steps (17 ps). The bench now also takes ±260 ps, since at fast the reading saturates between -260 and -270 ps and the 50 ps grid alone gave 249.9 ps. The code holds for at least 1.0 ns after capture at every corner (hold_ns).

A development probe at slow (1 ps time step, lags of 0 and ±50 ps) timed each latch from its pin to its output. Both took 185.4 ps at equal lags and differed by at most 1 ps at ±50 ps, so the latches add no offset of their own. The zero offset that the bench prints is that of tdc_binary, close to the -5.1, -8.3 and -4.3 ps read with the widened input (tdc-binary-weights.md).

## Sign weight

With the edge inputs the model bench at slow (signoff sim, schematic, 2026-12-21) still stopped, with 'a 100 ps step has not settled in 600 cycles'. Its own TDC sweep read +0.5 steps from -9 to 0 ps (01111110 on q8 to q1) and +1.5 steps at -11 ps (01111111), so the reading changed sign near -12.5 ps, while the sign compare changes near 0 ps. The loop's equilibrium lies there, outside the 10 ps settling window. Before it stopped it printed lock times of 8.49 to 8.90 us, bandwidths of 3.95 to 4.16 MHz, peaking of 0.46 to 0.47 dB and high-gear peaking of 2.09 to 2.17 dB over the four ratios.

A least-squares fit of the lag against the decisions of the three bench runs gave nearly the times of the earlier fit (sign compare 170, 252 and 125 ps at typ, slow and fast), so the other weights stand. The sign weight is raised from 110 to 112, which makes 01111110 read -1 and puts the reading's sign change at the sign compare's at every corner. A sign weight of 114 would also make 01111111 read negative, but then the block model's ideal TDC misreads +5 half steps as +3, against its test.

The tdc bench read the same decisions as before with the new weights (signoff sim, schematic, 2026-12-21):

| figure | typ | slow | fast |
|---|---|---|---|
| step_ps | 2.55 | 4.48 | 1.91 |
| flat_ps | 10.0 | 13.0 | 6.98 |
| jump_zero_ps | 28.1 | 13.4 | 11.4 |
| nonmonotonic | 3 | 3 | 7 |
| range_neg_ps / range_pos_ps | 350 / 300 | 500 / 500 | 259.9 / 250.1 |
| resolve_ns | 2.13 | 3.20 | 1.54 |
| zero_ps | -3.99 | -6.36 | -3.91 |
| sign_errors (of 14) | 0 | 0 | 0 |
| cpu_s | 499 | 494 | 458 |

The step across zero grows at every corner (the patterns either side of zero now differ by 16 half steps at typ and 10 at slow). The settle bench at fast (signoff sim, 2026-12-21, 1320 CPU seconds), where the loop had limit-cycled about that step with 49.9 ps peak to peak and a -27.7 dBc tone, now held the last 16 cycles within 13.65 ps and 85.4 ppm, with 21.0 ps peak to peak over the 80 settled cycles (against 20 ps) and a largest tone of -32 dBc. The settle bench was not run at typ or slow. The model bench at slow (signoff sim, schematic, 2026-12-21, 725 CPU seconds) then met every row. Over the four ratios it printed lock times of 8.35 to 8.89 us, bandwidths of 4.09 to 4.43 MHz, peaking of 0.44 to 0.46 dB and high-gear peaking of 1.88 to 1.94 dB. At N = 20 the 100 ps step settled within 10 ps in 9 cycles, and the jitter estimate was 3.07 ps rms (model, with the ring's .noise).

## Sign over half a period

The bench runs lags of -3.9, -3.5, -0.8, +0.8, +3.5 ns and +3.9 ns twice, with div 0.3 and 0.48 ns wide, read at capture. Every reading had the right sign at every corner, with either sign weight. Two cases are right only in sign:

- At fast with div 0.3 ns wide, -3.5 and -3.9 ns read -7 half steps with the sign weight of 110 (-9 with 112) instead of full scale. div then rises 0.1 to 0.5 ns after the clear, before the falling edge of the clear has run down the d line, so the later compares do not re-arm and keep the decisions of the cycle before. The sign compare re-arms from the r line and reads right. At typ and slow the same cases read -211 and -217.
- At typ and fast with div 0.48 ns wide, the second cycle at +3.9 ns reads +3 half steps with the sign weight of 110 (+1 with 112, pattern 01111111) with the sign compare low. div rose 0.1 ns before ref fell and is still high when the clear ends 0.17 ns (fast) after it, so the latch sets again and the next cycle sees a div that leads by about 3.8 ns. A development probe (fast, +3.9 ns three times, then +10 ps) read 223, 3, 3 and then 3 for the +10 ps cycle. With div 0.3 ns wide it read 223, 223, 223 and 13. Another probe read a cycle at -37 ps as +3 after one at +3.9 ns, which is a wrong sign, but in a loop the lag moves far less than that from one cycle to the next. At slow the clear ends 0.30 ns after ref falls and both repeats read 223.

Both come from a dead time near half a period, which any clear placed after the capture edge must have. A longer clear removes the second case for every div width but loses a div that rises during it, so lags near -4 ns would read full scale positive. We kept the short clear, because at a steady lag its faults leave the reading's sign right.

## Tried and dropped

- A buf_2 as the clear delay gave a pulse that reached only 0.49 V at typ, and the latches never cleared (every reading 183 at slow).
- Latches set by a short pulse on each rising edge (an a22oi fed by its input and a copy inverted through three unit inverters), which cannot set twice on one div pulse. With the clear from a dlygate4sd1 the a22oi output rose only to 0.72 V in the clear, and with a dlygate4sd2 the clear worked but the set pulse of about 90 ps at typ pulled the output only to 0.5 V. A longer set pulse must stay shorter than the clear, or it sets twice in the same way. No other pair of delays was tried.

## Still open

The reversals and flats now come from the binary TDC's own decisions. At slow the main decision patterns within ±40 ps are 01111001, 01111010, 01111101, 01111110, 10000010, 10000101, 10000110 and 10001001, each held for 10 to 13 ps, with single points of 01111011, 01111111, 10000110 and 10000111 between them, and a pattern that returns cannot be ordered by any weight set. Apart from the sign weight we did not refit the weights. The resolve time at slow is 3.20 ns, of which the latch takes 0.19 ns, against 3 ns. Reversals, flats over 6 ps and the resolve time at slow need a change of tdc_binary, which was not made.
