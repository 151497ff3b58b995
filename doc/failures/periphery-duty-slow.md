# phase_buffer: duty cycle at the slow corner, and no clock at slow process and -40 C

The first phase_buffer biased its AC-coupled input from a replica inverter (input tied to output) through 100 kohm. At typical the duty cycle at s4 was near 53%, but at the slow corner the output no longer crossed 10% of VDD.

An inverter driven by a 0.4 V sine at 2.5 GHz pulls down harder than it pulls up, so its output averages well below its trip point even with the input centred on it (x1 averaged 0.49 V against a 0.60 V trip). Each later stage adds to the error. A weak cross-coupled pair between two complementary chains latched at typical and was dropped.

Self-biasing the first inverter from its own output fixed the three corners. The first stage then became an NMOS common-source amplifier (MA) with an rppd load, self-biased through 100 kohm rhigh, feeding the inverter chain through a second coupling capacitor, with that first inverter self-biased too.

## No clock at slow process, -40 C and low supplies

That buffer stopped passing the clock at slow process, wcs passives, -40 C, VDD 1.14 V and VCC 1.425 V. The lanes bench (commit bb2efbc, signoff sim 2026-12-23, schematic) counted every edge at 2.0 GHz, but at 2.5 and 2.75 GHz no edge reached any of the 32 sampler inputs over the last 24 ns of its 80 ns runs (1856 and 2048 missing), and the least swing at a sampler input was 0.56 and 0.33 V. The buffer passes edges for some nanoseconds after the start and stops once its coupling capacitors have settled.

The periphery bench had shown 53.4% duty there because it drove the buffer from a 0.35 V single-ended sine, where the ring gives 0.15 V at this crossing, and read it after 24 cycles, before the coupling capacitors settled. The phases bench runs at the sign-off corners only.

### Cause

With VDD close to Vtn + |Vtp|, a stage held at its trip point carries little current and has almost no gain at 2.5 GHz. We drove one buffer into a lane load from a 0.153 V sine (the ring's swing at this crossing) in a development deck, and read the small-signal gain of each stage at 2.5 GHz at its operating point:

| stage | slow, -40 C | typ |
|---|---|---|
| MA with its rppd load | 2.2 | 2.2 |
| self-biased MN2/MP2 | 0.93 | 1.8 |
| MN3/MP3 | 1.1 | 2.4 |
| MN4/MP4 into the lane | 0.64 | 1.8 |

MA's gain is capped by its headroom, since the rppd load drops only VDD less MA's Vgs (0.39 V at this crossing). The HBT pair's col_n swung 0.30 V peak to peak at 2.5 GHz, ac2 0.41 V, x2 0.49 V and x3 0.67 V, and the last inverter no longer pulled the lane below half VDD.

### Fix

The first two stages are inverters whose current no longer depends on VDD - Vtn - |Vtp|. The PMOS of each (MAP, MP2) is driven from the same signal through its own coupling capacitor and biased through rhigh from vbp, where MPB carries the current of the rppd resistor RPB (about 230 uA at typ, 180 uA at slow, 290 uA at fast, 170 uA at slow and -40 C). The NMOS gate (MA, MN2) is self-biased from the stage output, which therefore sits at MA's Vgs (0.62 to 0.72 V). MN3/MP3 is AC-coupled through CC3 and self-biased at its trip point, so that its output sits at the trip of MN4/MP4 and the output duty stays near 50%. At this crossing the first two stages now give 3.2 and 3.6 at 2.5 GHz, x2 swings from 0.1 to 1.1 V, and in the development deck the buffer passes every edge up to 3.3 GHz.

Attempts on the way, in the same deck and in bench runs of 2026-12-23:

| variant | result |
|---|---|
| MA's rppd load replaced by a current-set PMOS, the rest unchanged | passes 2.5 GHz, misses at 2.75 GHz |
| both stages current-set, MN3/MP3 DC-coupled | MN2's output sits at 0.70 V against a 0.57 V trip, duty 58 to 62%, no edge at 3.0 GHz |
| the PMOS current mirrored from ib (an NMOS copy of MB into MPB) | phases bench at typ: median 6.74 ps, worst 14.5 ps (commit bb2efbc's bench) |
| the same with larger mirrors (MB 4/1, MT 10/1, MC 8/1 um) | median 6.24 ps, worst 11.6 ps over 29 samples (the 30th reached the bench's 10-minute limit on a loaded machine) |
| current from RPB (this design) | median 5.74 ps, worst 8.83 ps |

With the current mirrored from ib, the bias cell's output mismatch moved the gain stages' current as well as the tail, and the buffer's delay moved by 0.59 ps for each percent of ib against 0.34 ps before. In a development deck of eight buffers fed by the bias cell (typ, eight seeds, 64 buffers) the spread of the delay was 2.48 ps for the earlier buffer, 2.75 ps with the ib mirror and 2.13 ps with RPB. The phases bench's samples are different draws for each design, so its figures compare only roughly. Before the fix the clean-clone run of ef57a0f read a median of 5.33 ps and a worst of 8.25 ps at typ. With RPB the development runs at slow and fast read worst samples of 8.98 and 8.79 ps (medians 5.70 and 5.46 ps) against 10.66 and 8.17 ps before (signoff sim 2026-12-23, commit dfc8a48).

### Runs after the fix

The lanes bench counted every edge at every sampler input at 2.0, 2.5 and 2.75 GHz at slow process and -40 C, with the least swing at a sampler input 1.16 V (commit dfc8a48, signoff sim 2026-12-23, schematic). Its runs at the sign-off corners and the other crossings are in `doc/crossings.md`, the periphery figures in `doc/periphery.md`.
