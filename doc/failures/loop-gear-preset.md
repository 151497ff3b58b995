# loop: the Gear rerun ran a slower ring than the preset

In the CI run of 2026-12-21 at typ (signoff sim, schematic, fitted TDC weights, the TDC's input widening, the new calibration logic and the mended div2) the closed run stalled with trap at 71 ns and was taken again with Gear. The Gear run started at -20.4 ps and ended with 51.07 ps and 144.5 ppm over the last 16 of 44 closed cycles, a trend of -1.16 ps a cycle and phase0 one period off (the whole figure line is in loop-die-ground-bridges.md).

## What the run shows

We read the run's waves cycle by cycle without a new simulation. The logic stayed in its acquisition in the high gear for all 44 cycles. A preset start goes through two cycles of divider restart and two skipped cycles and then acquires. It would move to the low gear only after 16 cycles within twice the lock window, and it times out after 256 cycles. The error left that window after the second closed cycle and never came back, so the logic made no gear change, no trim, no timeout and no second restart. The DAC code rose from the preset's 149 to a dither between 152 and 153 while the error climbed from -20 to +78 ps at cycle 18 and fell back to +30 ps by the end.

The divider's own period gives the ring's frequency at each DAC code inside the closed run:

| code | closed run, Gear | held-open runs, trap |
|---|---|---|
| 149 | 2.4948 GHz | 2.4986 GHz on the line through 146 and 152 |
| 151 | 2.4997 GHz | |
| 152 | 2.4989 GHz | 2.5040 GHz |
| 153 | 2.5022 GHz | |

The ring in the Gear run was about 0.2% slower than in the trap runs that set the preset, so the target lay near code 152.3 instead of 149.8. The high gear's integral path moves the code by about 0.001 codes a half step each cycle, so it took some 40 cycles to carry the 2.5 codes. Meanwhile the proportional path held the frequency with a standing error of 45 to 55 half steps. The peak near cycle 18 and the slow fall after it are the integrator passing the code that Gear's ring needs. The step from 151 to 152 is also non-monotonic (-0.8 MHz) in the closed run, but both codes lie below the target, so it did not trap the loop.

The settle bench ran the same logic, TDC and weights at typ to 4.8 ps and 12.7 ppm (CI run of 2026-12-21). Its deck differs from the loop's in two ways that matter here. Its behavioural oscillator is the fit from which its preset comes, so its preset is exact, and its supplies are ideal, with the die ground on node 0.

## Check

We ran the held-open deck at code 152 (the CI run's deck, 68 ns) with trap and with Gear, both with the 1 Gohm shunt, over the preset window of 45.5 to 59.5 ns:

| method | frequency at code 152 | CPU |
|---|---|---|
| trap, no shunt (CI preset run) | 2.50400 GHz | |
| trap, shunt | 2.50406 GHz | 445 s |
| Gear, shunt | 2.49928 GHz | 613 s |

Gear's damping alone slows the ring by 4.8 MHz (0.19%, 2.6 DAC codes). The shunt moves the ring by less than 0.1 MHz. Gear also took 1.4 times the CPU of trap.

## Fix

The held-open runs now take the closed run's options (method and shunt). A run that stalls with trap sends the preset and the closed run to Gear together, as the cycles bench already did. The stall itself is described in loop-trap-breakpoint.md.

With the preset and the closed run both on trap, and the stall of loop-trap-breakpoint.md avoided, a development run of the closed deck held the last 16 of 44 closed cycles within 7.67 ps and 6.87 ppm with no count error.
