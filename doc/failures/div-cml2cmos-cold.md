# cml2cmos: no output edge at 2.75 GHz at slow process and -40 C

At slow process, -40 C, VDD 1.14 V and VCC 1.425 V the div2 bench divided at 2.0 GHz but not at 2.75 or 4.0 GHz, so it printed one miscount (signoff sim, schematic, 2026-12-22, commits d490bc1 and 3ab3dc6, before the mend below). At 2.75 GHz div2 itself divided, and its differential output crossed zero exactly every two input periods, but the converter's output `half` stayed low for the whole run.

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

We widened the NMOS of the first inverters (MYPN, MYNN) from 0.3 to 0.6 um, which lowers their trip into the first stage's swing at this crossing. In a development copy of the same deck the output then toggled at 2.75 GHz and divided by exactly two. The benches on the mended schematic (signoff sim, 2026-12-22, commit 0e7cc33) read:

| run | div2 miscounts | div2 highest dividing frequency | divider miscounts |
|---|---|---|---|
| typ | 0 | 2.75 GHz (4.0 GHz before) | 0 |
| slow | 0 | 2.75 GHz | 0 |
| fast | 0 | 4.0 GHz | 0 |
| slow, -40 C | 0 (1 before) | 2.75 GHz (2.0 GHz before) | 1 (7 before) |

- At typ, div2 no longer divides at 4.0 GHz, which no row requires there: the release at 0.8 of a period gives no clean first period. The fast corner, which must divide 4.0 GHz, still does.
- At slow and -40 C one block of the divider bench still miscounts once (M = 10 at 2.75 GHz, release at 0.3), so the crossing is not met yet.

Not yet tried:

- A width between 0.3 and 0.6 um, which may keep the 4.0 GHz margin at typ.
- A larger divbuf swing at slow and -40 C, which raises div2's swing with it.
