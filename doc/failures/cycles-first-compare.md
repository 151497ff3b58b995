# cycles: the first compare after the release read full scale

A closed run of the cycles bench at typ (signoff sim, 2026-12-21, schematic) stopped on a time step stall in its eighth cycle of lock (cycles-timestep-stall.md), and its saved waveform was read for the cycles it held. The first divider edge after the release came 20.6 ps before its reference edge, yet the TDC's decisions at the logic's capture time read +255 half steps, full scale with div late. From the next compare on they read -21 half steps at errors of -17 to -21 ps.

The logic never uses that compare: the filter starts in the cycle after it, on the next compare's code. The bench's fit of the TDC step over the loop's own compares took it in all the same, and a point at full scale and -20 ps could have turned the slope negative and stopped the bench. The fit now starts at the second compare after the release.

Why the binary TDC reads full scale on the first divider edge after a long reset of the dividers is not known yet. The tdc bench starts its sweeps with two compares at zero error, so it would not show it.
