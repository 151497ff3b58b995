# cycles: spur, jitter and model rows missed in lock

With the start in lock (cycles-start-in-lock.md) the cycles bench counted N in every cycle and found no correction of the wrong sign at any corner, but missed the spur, jitter and model rows (signoff sim 2026-12-22, schematic; typ commit 95bff46, slow and fast 8e92b6b):

| corner | start error (ps) | edge errors in lock (ps) | spur (dBc) | dj (ps) | within a cycle (ps) | model error |
|---|---|---|---|---|---|---|
| typ | -7.7 | -7.7 to 13.3 | -30.8 | 27.17 | 10.96 | 10.8% |
| slow | -19.0 | -19.0 to 7.3 | -26.1 | 43.02 | 22.91 | 30.3% |
| fast | -9.6 | -9.6 to 10.0 | -32.2 | 25.81 | 10.32 | 33.5% |

The jitter row takes the lane 0 sampler-input edges over the ten cycles of lock against an ideal clock at N times the reference. Two parts add up:

- the divider edge wanders by about 20 ps over the ten cycles. The binary TDC reads +11 half steps from 0 to +4 ps and -5 from -4 to -8 ps at typ, a jump of 16 half steps across zero, and in the low gear at G near 5 a reading of 11 half steps moves the code by only about 0.26, so the loop sits on either side of zero for several cycles. The first two cycles also carry the drift of the held whole code before the modulator starts (3.9, 9.9 and 4.9 ps a cycle).
- within each reference cycle the ring's period follows the supplies. At slow the held-open run's periods over the cycle after the release ran from 394.1 to 406.2 ps, and the largest span within one cycle of lock was 22.9 ps. That modulation repeats every reference cycle, so the largest spur lies at 125 MHz at every corner.

The model rows miss where the loop's own blocks differ from the model's. At slow the DAC dithered between codes 110 and 111, whose step is 4.06 MHz, against the 1.70 MHz a code over six codes that the model uses (cycles-dac-steps.md), so the transistor loop corrected faster than the model. At fast the sweep read -47 half steps at -40 ps and -27 at -36 ps, a jump of 20 half steps from the binary TDC's near-tie decisions, so the model read -43 at -39.1 ps where the loop's own TDC read -29 and took that kick; in the last cycle the loop's error went back from -19.6 to -22.4 ps while the model went on to -9.0 ps. At typ the loop's TDC read 2 to 4 half steps less than the sweep (cycles-model-from-rest.md) and the row was met.

Open: the binary TDC's step across zero and its near-tie codes (the TDC rows in the pending list), the ring's period modulation within a reference cycle at slow, and the DAC's uneven steps.
