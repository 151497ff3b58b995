# cycles: uneven DAC steps in the loop deck

The cycles bench reads the ring's frequency in the loop's own deck, held open at one code through the dividers' release, after the release. Adjacent codes near the working code gave very different steps (signoff sim 2026-12-22, schematic, band 8 at typ and band 14 at slow):

| corner | code | 109 | 110 | 111 | 112 |
|---|---|---|---|---|---|
| slow | GHz | 2.4950 | 2.4969 | 2.5010 | 2.4959 |

| corner | code | 152 | 154 | 155 | 156 |
|---|---|---|---|---|---|
| typ | GHz | 2.49368 | 2.49878 | 2.50168 | 2.50184 |

At slow the frequency falls by 5.1 MHz from code 111 to 112, where bit 4 takes over from bits 0 to 3, and at typ the step from 155 to 156, where bit 2 takes over from bits 0 and 1, is 0.15 MHz against 2.91 MHz for the step before. The mean gain over six codes is 1.70 MHz a code at slow and 1.80 at typ. The dco bench measures codes 112 to 144 with the DCO alone and only the gain over that span, so it does not show single steps. We have not yet found whether the steps come from the DAC's units or from the logic's drives and the supply network of the loop deck.

This bears on the loop in two ways. A first-order modulator that dithers across a step that falls turns a correction round, and the RTL's gain trim ramps the code by only 2 either side of the held integrator. A slow run of the bench that took its gain from the span of its held codes (109 to 112, 0.3 MHz a code; signoff sim 2026-12-22, commit ead1d6d) stopped because that gain gave G = 0.411, below the trim's lower limit of 0.5. The bench therefore takes the gain a code for its trimmed gains and the model from the first held-open run's six codes, and finds the preset between two adjacent codes that bracket the target (cycles-start-in-lock.md).

Open: the DAC's steps at every corner in the loop deck, and the trim's reading at slow.
