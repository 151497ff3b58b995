# cycles: the model step was compared from rest

Until 2026-12-21 the bench compared the transistor loop's response to the 40 ps step with a model started from rest: zero phase error, an empty integrator, no modulator, and a linear TDC of the swept step. The transistor loop was dithering and carried its own phase error, integrator fraction and modulator residue into the step, so the difference over the eight cycles held the state that the model left out. The typ runs read 568% and 612.6%, also because they were not in lock (cycles-start-in-lock.md), and slow and fast read 31.5% and 37.6%.

The model now starts at the step's compare from the closed run's state:

- the edge error of that compare, as measured;
- the two DAC codes already on their way, read from the DAC lines;
- the integrator with its fraction and the modulator's residue, from a replay of the RTL's filter arithmetic on the logic's readings from the preset load on. The replay must give every DAC code of the run, and fails the bench when it does not;
- the oscillator's code at the target, from the codes and edge errors of the ten cycles of lock and the gain a code of the held-open runs.

It reads the TDC transfer swept at the corner from -60 to 60 ps (4 ps apart, interpolated and rounded to whole readings) and runs the modulator. The difference is taken over the eight cycles after the step as a share of the step.

At typ (signoff sim 2026-12-22, commit 95bff46, schematic) the replay found the filter's first compare at the first divider edge after the release (reference edge 9), and the model followed the transistor loop within 10.8% of the step, the largest difference being 4.3 ps five cycles after it. In the cycles after the step the TDC in the loop read 2 to 4 half steps less than its swept transfer at the same errors (-27 against -29 at -45.7 ps, -23 against -27 at -40.7 ps), so the model corrected faster. The sweep drives div from an ideal source 0.3 ns wide, the loop from the counter, and the loop's own codes give a step of 2.32 ps against the sweep's 2.49 ps.
