# The gain correlation read the loop gain off by the TDC's step

This note records a development design of the temperature tracking that is not in this release's RTL, because of the failure below. Its tracking block scaled both filter gains so that kp s G, the low gear's proportional gain times the oscillator's gain in half steps a cycle for one code, stays at its trimmed value. It correlated the error change e[n] - e[n-1] with the modulator's dither d two cycles earlier. Three versions ran in temperature ramps of the logic bench (target blocks, ideal TDC, development runs of 2026-12-22 on three versions of that design).

| correlation | target of kp s G | kp s G over the ramps, against 0.125 | low gear's bandwidth |
|---|---|---|---|
| scale moved by a fixed step on sign(r) sign(d) | 0.125 | 0.98 to 1.25 | 4.01 to 6.02 MHz |
| scale moved by r sign(d) / 2048 | 0.125 | 0.75 to 1.11 | 2.57 to 4.96 MHz |
| fixed step on sign(r) sign(d) | 0.1157 | 0.85 to 1.11 | 3.28 to 4.91 MHz |

The first version settles on the median of the error change. Near code 16 of a band G is about 1.8 half steps a cycle, so half a code of dither moves the phase by less than one TDC step, the error change reads 0 most of the time, and every such reading gives r the sign of d. The scale climbed until the bandwidth passed 6 MHz.

The second version settles on the mean, but its shift rounds toward minus infinity, half a unit of 1/4096 an update, which pulled the scale 20% low. A regression of the error change on the dither at code 173 also read G 15% below the ring's own gain, because the TDC's step attenuates so small a phase change. The mean is therefore no better than the median here.

We went back to the fixed step and moved the target to 0.1157 (0.925 of the trim's 0.125), which centres the first version's spread of 0.98 to 1.25 in the band of kp s G that gives 3 to 6 MHz (about 0.84 to 1.24).

## Open: the least fine range and the first build's DCO

The same ramps, run outside the bench on other block sets of tests/cases/logic_blocks.toml with the third correlation (development runs of 2026-12-22), show that the fix holds only where G is large enough.

| blocks | ramp | lock | hand-overs | worst lag | bandwidth |
|---|---|---|---|---|---|
| target_narrow (0.05% a code) | -40 to 125 C, N = 16 | lost at cycle 358011 | 3 before the loss | not read after the loss | 2.28 to 19.83 MHz |
| target_narrow | 125 to -40 C, N = 22 | held | 7 | 68.7 ps | 3.08 to 20.22 MHz |
| typ (first build DCO, ideal TDC of 2.76 ps) | -40 to 125 C, N = 16 | held | 6 | 176.1 of 300 ps | 3.69 to 6.17 MHz |

At 0.05% a code G is about 2 half steps a cycle at mid-code and 1 near code 16, so the dither's phase change stays under one TDC step almost everywhere. The error change then reads 0 on most cycles, the median never moves, and the scale climbs to its limit of 4. A mean-based update with 11 bits below the scale's LSB (not committed) kept the scale bounded on target_narrow but read the gain high instead: 2.56 to 4.57 MHz on target_typ, 2.18 to 4.08 MHz on the falling narrow ramp, and the rising narrow ramp lost lock at cycle 35769.

A correlation that works at every gain needs a test signal larger than one TDC step, or a phase-domain estimate that the loop's wander dithers across several steps. Neither is built.
