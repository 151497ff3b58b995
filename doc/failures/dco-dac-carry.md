# DCO: the tail DAC falls at its major carry

At band 8 (typ, schematic, development runs of `pheasant.dco.run_point`) the frequency at code 128 lay below the frequency at code 127, so the DAC was not monotonic at its major carry.

| DAC current sources | code 127 (GHz) | code 128 (GHz) | step (MHz) |
|---|---|---|---|
| binary widths 0.16 to 25.6 um, L = 1 um | 2.5565 | 2.5511 | -5.4 |
| 2^k fingers of 0.16 um, L = 1 um | 2.6181 | 2.6152 | -2.9 |
| 2^k fingers of 0.32 um, L = 2 um, switches twice as wide | 2.7828 | 2.7817 | -1.1 |

Equal source fingers removed the narrow-width error between bits, but the steering switches still grew only as the square root of their bit weight (0.15 to 1.7 um). The switch of bit 7 carried 128 units through 1.7 um. We take this as the cause, although we did not probe it in the old cell: the source node of the top bit sits lower than that of the small bits, its current source loses more current, and the top bit delivers less than the 127 units below it.

The lighter ring stage gives every bit's two steering switches one 0.15 um finger per unit, like its source, so every unit sees the same drain voltage whichever way it is steered. The dco bench at typ now reads 2.48393 GHz at code 127 and 2.48749 GHz at code 128 on band 7 (`carry_step_mhz` = +3.56, schematic), which is about one code's step. The same change lets the top bits deliver their full current, so the fine range grew from 17% to 24% and the gain from 1.84 to 3.11 MHz a code.
