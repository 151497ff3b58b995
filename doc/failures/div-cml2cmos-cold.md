# cml2cmos: no output edge at 2.75 GHz at slow process and -40 C

At slow process, -40 C, VDD 1.14 V and VCC 1.425 V the div2 bench divides at 2.0 GHz but not at 2.75 or 4.0 GHz, so it prints one miscount (signoff sim, schematic, 2026-12-22, commits d490bc1 and 31b9367). At 2.75 GHz div2 itself divides. Its differential output crosses zero exactly every two input periods. The converter's output `half` stays low for the whole run.

We probed the bench's own 2.75 GHz deck (commit d490bc1) and two neighbours. All figures are steady-state ranges after the first release.

| case | divbuf output (V) | div2 output (V) | xp (V) | wp low (V) | q high (V) |
|---|---|---|---|---|---|
| slow -40 C, 2.75 GHz | +-0.14 | +-0.227 | 0.22 to 0.87 | 0.33 | 0.11 |
| slow -40 C, 2.0 GHz | +-0.16 | +-0.259 | 0.19 to 1.01 | -0.06 | 1.19 |
| typ, 2.75 GHz | +-0.19 | +-0.307 | 0.26 to 1.05 | -0.06 | 1.26 |

What we found:

- div2's swing follows the clock swing from divbuf, which falls by about a quarter from typ to slow and -40 C. div2's output common mode stays at 1.30 V.
- With +-0.227 V at 2.75 GHz the first stage's output xp (and xn) reaches only 0.87 V. The skewed inverter after it (1.2 um PMOS over 0.3 um NMOS) and the two stages behind it pass a partial pulse, so the set line wp falls only to 0.33 V and q rises to 0.11 V before the keeper pulls it back.
- An ideal sine of the same +-0.227 V at 1.375 GHz and 1.30 V common mode, into cml2cmos with the same bias cell and counter load at the same crossing, did toggle the output, with xp from 0.21 to 0.98 V. So the amplitude alone does not explain the miss. div2's output is closer to a triangle and spends less time near its peak than the sine, which we take to be the rest of the cause. We have not proven it.

Not yet tried:

- A less skewed first inverter (a wider NMOS on yp and yn), so that the chain switches from a smaller xp swing. Its trip point was set near the mirror's rest level at typ (div-cml2cmos-stuck-low.md), so the change needs the divider bench at every corner again.
- A larger divbuf swing at slow and -40 C, which raises div2's swing with it.

No block was changed. The case is listed in `signoff/pending` (crossings).
