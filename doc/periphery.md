# Periphery runs

The reference buffer, the bias cell and the phase buffer have a development bench of their own, `benches/periphery.py`, which runs outside signoff because no row of the specification is held on these blocks alone. It starts the bias cell from a 2 ns supply ramp, drives refbuf with the 125 MHz reference and drives one phase_buffer from a 0.35 V single-ended sine at 2.5 GHz behind the ring's load into a lane load, for 150 cycles, so that the buffer's coupling capacitors have settled. The ring itself swings 0.14 to 0.36 V over the corners, so the lanes bench, which runs the buffers on the ring, is the check that every edge reaches the samplers (`doc/crossings.md`).

We ran it at every corner on the schematics with their estimated wire loads (`python3 benches/periphery.py --corner all`, 2026-12-23, commit dfc8a48, 152 CPU s in all).

| figure | typ | slow | fast |
|---|---|---|---|
| bias output current at the operating point | 99.8 uA | 107.4 uA | 92.1 uA |
| bias start, 90% and 99% of the operating point after the ramp | 5.05 / 7.49 ns | 6.67 / 9.75 ns | 3.61 / 13.85 ns |
| bias overshoot | 0.94% | 0.59% | 1.28% |
| bias power, all outputs loaded | 3.16 mW | 3.26 mW | 3.06 mW |
| refbuf rise / fall | 52.1 / 48.1 ps | 75.2 / 69.7 ps | 37.6 / 34.6 ps |
| refbuf delay and duty | 110 ps, 50.0% | 149 ps, 50.0% | 86 ps, 50.0% |
| phase_buffer delay to the far sampler (s4) | 250 ps | 308 ps | 205 ps |
| phase_buffer rise / fall at s4 | 67.1 / 64.2 ps | 99.3 / 97.3 ps | 46.2 / 45.9 ps |
| phase_buffer duty and swing at s4 | 50.7%, 1.25 V | 51.6%, 1.16 V | 49.9%, 1.32 V |
| phase_buffer power | 2.39 mW | 2.11 mW | 2.69 mW |

The bias currents agree with the runs recorded before the wire estimates were added (99.8, 107.4 and 92.1 uA in `failures/periphery-bias-kick-stall.md`). At slow process and -40 C (`--corner slow --temp -40`, same commit) the phase buffer reads 311 ps to s4, 86.7 / 82.6 ps edges, 51.3% duty, 1.19 V swing and 1.95 mW.

The phase buffer's first two stages take their PMOS current from MPB and the rppd resistor RPB, about 230 uA at typ, 180 uA at slow, 290 uA at fast and 170 uA at slow and -40 C, so their gain does not rest on VDD - Vtn - |Vtp| (`failures/periphery-duty-slow.md`). That current and the inverter stages cost about 0.23 mW more a buffer than the earlier rppd-loaded stage at typ.
