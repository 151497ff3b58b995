# cycles: at slow the TDC in the loop never resolves

The cycles bench at slow (signoff sim, 2026-12-21, schematic, held-open and closed runs with Gear integration and without the shunt of cycles-timestep-stall.md) placed the first divider edge after the release within 2 to 5 ps of its reference edge for three cycles, so the preset and the restart offset worked. The TDC's decisions did not: at the logic's capture time, and at every time from 0.5 to 4.2 ns after the reference edge, q[8:1] read all ones for the first four compares, which the logic takes as +255 half steps. The filter's first cycle on that code raised the DAC from code 114 to 128 for three cycles, the divider edge ran to -200 ps, and from then on the TDC read -1 half step (q[8] low, q[7:1] high) for every error from -200 to -326 ps. The loop was open from the first compare on. A second slow run with the shunt showed the same start (2.1, 3.2 and 4.2 ps), the same full-scale reads and the same kick before it stalled at 108 ns.

At typ the same deck reads 01110101 (-21 half steps) at -20 ps, and the sweep of the TDC alone at slow, with a 1.2 ns div pulse from an ideal source, gave a step near 4.6 ps. In the loop, div comes from the counter through its inverters and is 0.37 to 0.38 ns wide at both corners. The binary TDC has been seen to read full scale with a 0.5 ns div in a development run (tdc-div-width-sign.md), so the narrow div pulse at slow is the first suspect; the TDC's own bench sweeps with 1.2 ns.

Not mended: the TDC and the counter are outside the bench. The slow figures of the cycles bench stand as measured, and the bench's sweep keeps the tdc bench's 1.2 ns pulse so that the trimmed gains can still be formed.

A slow run with the TDC's input widening (signoff sim, 2026-12-21, schematic, 8 ps step, both loop decks with Gear) did not hold lock either. The first compare came 10.5 ps late, and div then fell back by about 8 ps a cycle for three cycles while the DAC held code 113, against the 2.0 ps a cycle that the held-open run predicted. From then on the DAC only moved between 113 and 114 while the error rose to +49.6 ps within the 10 counted cycles. After the 40 ps step the error started at +10.1 ps and rose to +36.1 ps. The sweep gave a TDC step of 1.57 ps and the loop's own codes 2.81 ps. The run counted N in every cycle, but read 2 cycles of the wrong sign, a spur of -25.5 dBc, 33.68 ps of jitter and a model error of 25.5%. The cause was not looked into.
