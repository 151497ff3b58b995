# Periphery runs

The reference buffer, the bias cell and the phase buffer have a development bench of their own, `benches/periphery.py`, which runs outside signoff because no row of the specification is held on these blocks alone. It starts the bias cell from a 2 ns supply ramp, drives refbuf with the 125 MHz reference and drives one phase_buffer from a ring-like source at 2.5 GHz into a lane load.

We ran it at every corner on the schematics with their estimated wire loads (`python3 benches/periphery.py --corner all`, 2026-12-22, commit 9dc6fe6, 34 CPU s in all).

| figure | typ | slow | fast |
|---|---|---|---|
| bias output current at the operating point | 99.8 uA | 107.4 uA | 92.1 uA |
| bias start, 90% and 99% of the operating point after the ramp | 5.05 / 7.49 ns | 6.67 / 9.75 ns | 3.61 / 13.85 ns |
| bias overshoot | 0.94% | 0.59% | 1.28% |
| bias power, all outputs loaded | 3.16 mW | 3.26 mW | 3.06 mW |
| refbuf rise / fall | 52.1 / 48.1 ps | 75.2 / 69.7 ps | 37.6 / 34.6 ps |
| refbuf delay and duty | 110 ps, 50.0% | 149 ps, 50.0% | 86 ps, 50.0% |
| phase_buffer delay to the far sampler (s4) | 247 ps | 305 ps | 198 ps |
| phase_buffer rise / fall at s4 | 66.0 / 64.7 ps | 102.5 / 103.1 ps | 45.8 / 46.3 ps |
| phase_buffer duty and swing at s4 | 50.7%, 1.25 V | 52.2%, 1.13 V | 50.1%, 1.31 V |
| phase_buffer power | 2.16 mW | 1.88 mW | 2.41 mW |

The bias currents agree with the runs recorded before the wire estimates were added (99.8, 107.4 and 92.1 uA in `failures/periphery-bias-kick-stall.md`), and the buffer's duty moved by at most 0.2 points against `failures/periphery-duty-slow.md`.
