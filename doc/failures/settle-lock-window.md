# settle: the first-build logic never asserted lock

A development run of the settle bench at typ (2026-12-21, behavioural oscillator and dividers fitted at typ, the first-build TDC and logic on transistors and in d_cosim, 200 reference cycles at a 20 ps step, 1263 CPU seconds) pulled in from -201 ps within about 20 cycles. Over the last 16 cycles the largest edge error was 7.0 ps and the frequency error 57 ppm, and over the last 80 the edge error spanned 19.4 ps, with the largest tone at -33.6 dBc (10.9 MHz). The lock line never rose.

The first-build logic counted 64 cycles inside a window of 5 half steps, which at its TDC's step near 3.1 ps is plus or minus 7.8 ps. The modulator's saw and the proportional kicks took the error to 9 to 14 ps every few cycles, so the count never reached 64. This is the failing case of design-review finding L10.

The logic now converts a window of plus or minus 10 ps with the TDC step it was set or trimmed for, and the settle bench stops 16 cycles after the lock line rises. The run that covers it is the settle bench at every corner with the new TDC and logic (README).

## Runs at every corner

The settle bench's preset start writes no lock window, so the logic keeps its reset value of 5 half steps, which is 10 ps only at the 4 ps step that it was set for. A trim after a preset start would not convert it either, because the logic converts the window only after a calibration. With the binary weights and the TDC's slopes near zero from the tdc bench (2.76, 4.58 and 1.90 ps at typ, slow and fast) the window is plus or minus 6.9, 11.5 and 4.75 ps.

Runs of 2026-12-21 through signoff sim (schematic):
- typ, binary weights, end at edge 128: from about 50 cycles after the close the error sawed between -3.2 and +10.2 ps. Lock never rose, with 18 cycles inside the window at the end. A rerun to edge 160 ended with 22 cycles inside, again without lock.
- fast, binary weights, end at edge 240: the error stayed inside plus or minus 10 ps for 81 cycles in a row, but never more than 6 cycles inside plus or minus 4.75 ps, so lock never rose.
- typ, weights fitted to the TDC's decisions ({0, 1, 3, 5, 9, 12, 39, 44, 110}): lock rose 122 cycles after the close, with the error settled between +4 and +11 ps.
- fast, fitted weights: inside plus or minus 10 ps for 70 cycles from cycle 12 on, then a step to -23 ps at cycle 83 whose cause we have not traced, and 51 cycles inside again at the end. Lock never rose.
- slow: the TDC reads a zero error from the counter's narrow div pulse with either weight set, so lock rose on a loop that did not correct (settle-slow-narrow-div.md).

## Window written after a preset start

With the fitted weights and the TDC input widening, a development version of the settle bench swept the TDC at the corner (12 lags within plus or minus 40 ps) and wrote the converted window after the start write, as a calibration would have set it: 7, 13 and 10 half steps at typ, slow and fast (signoff sim, 2026-12-21). Lock then rose at slow after 120 cycles, but not at typ or fast. The wider window also moved the acquisition's hand-over to the trim, which the logic takes inside twice the window, and the trimmed loop settled worse: 11.8 ps and 56 ppm at typ against 4.8 ps and 12.7 ppm with the reset window, and 53 ps peak to peak at fast. The bench therefore wrote no window until the logic's hand-over threshold was separated from the lock window.

## Hand-over apart from the window

The acquisition now hands over inside its own threshold (HANDOVER, register 0xF), which is 10 half steps after reset and which a calibration sets to twice the converted window, so the calibrated path is unchanged. The mean that the trim waits for is a quarter of that threshold, as it was half of the window. A written window leaves the hand-over alone. The settle bench sweeps the TDC at the corner before the settling run (12 lags within plus or minus 40 ps, div shaped as the fitted divider's pulse, codes read at the logic's capture edge), converts plus or minus 10 ps with the least-squares step, and writes that window on the cycle after the start. The logic bench's cases preset_window and preset_window_trim check that a preset start with a written window hands over at 10 half steps and counts lock inside the written window. Both fail on the earlier logic.

At fast the sweep stalled with trap on the TDC's reference input gate after five cycles ("Timestep too small", 2026-12-21), so a sweep that stalls is run again with Gear.

Runs of 2026-12-21 through signoff sim (schematic, behavioural oscillator and dividers):

| corner | TDC step | window | lock error | frequency error | peak to peak, 80 cycles | tone | lock |
|---|---|---|---|---|---|---|---|
| typ | 2.972 ps | 7 half steps | 4.80 ps | 12.66 ppm | 12.48 ps | -35.9 dBc | no |
| slow | 4.923 ps | 4 half steps | 12.23 ps | 5.17 ppm | 8.07 ps | -40.1 dBc | no |
| fast | 1.911 ps (Gear sweep) | 10 half steps | 12.99 ps | 20.72 ppm | 49.93 ps | -27.7 dBc | no |

At typ every settling figure equals that of the earlier run with the reset window, so the hand-over no longer moves with the window. Lock still did not rise at any corner, and the cause is now the TDC's reading near zero rather than the window:
- typ: 136 of 154 closed cycles lay inside plus or minus 10 ps, the last 126 in a row, with the error sawing between -5.5 and +7.0 ps. In a second run with the decision lines saved, the logic took -3 half steps at lags from -5.5 to about +1 ps and 9 half steps from +2 to +7 ps, with single codes of -23 and +21 near +1.5 and +2.6 ps. The codes lay inside the window of 7 in 74 cycles, at most 13 in a row. The step of 12 half steps across zero is wider than the window, so lock cannot rise while the loop saws across it.
- slow: the loop settled about 10 ps late (+6.4 to +14.5 ps over the last 80 cycles), where the TDC read +3 half steps at most lags between +6 and +13 ps (the sweep read +3 at +0.4 ps and +9 at +8.4 ps). Only 45 of 154 cycles lay inside plus or minus 10 ps. The codes lay inside the window of 4 in 75 cycles but never more than 7 in a row, broken by single codes of 5 to 13, so the detector was right not to assert lock.
- fast: 128 of 154 cycles lay inside plus or minus 10 ps, and the codes lay inside the window in 121 cycles, at most 24 in a row. Single codes of +57, -55, -17 and -13 half steps at lags of +0.7 to +1.3 ps (near ties) kicked the loop to -22 ps and +28 ps, which is also the limit cycle behind the fast dj and tone.

## Codes against the edge error, clean-clone run of f45d97f

We read the last 80 cycles of the settle bench's waveform at each corner (2026-12-22), taking the code that the logic captured against the edge error at the TDC inputs:

| corner | window (half steps) | edge error | codes taken | codes outside the window |
|---|---|---|---|---|
| typ | 8 | -6.9 to +6.3 ps | -5 from -6.9 to +1.4 ps, +11 from +3.0 ps | 24 |
| slow | 4 | -8.1 to +5.4 ps | -1 up to +1.3 ps (one -5 at +1.0 ps), +5 from +1.7 ps | 31 |
| fast | 10 | -16.1 to +9.4 ps | -15 to -5 below -3 ps, -1 near zero, +11 from +1.6 ps, one -9 at +0.6 ps | 38 |

The loop holds within the window in time at every corner, but the binary TDC's reading steps across zero by more than the window, so a third or more of the codes fall outside it and the lock rule (at most two outliers in 64 cycles) never completes.
