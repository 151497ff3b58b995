# Trim ramps walked out of the fitted span

In the first full run of the logic bench (Icarus, 2026-12-21) the cold start around the target blocks at N = 22 ended in cal_fail at cycle 954. The trim held the integer part of the integrator, 143, while the loop had been dithering at a mean near 143.7. During the ramps the phase therefore drifted by about 4 ps a cycle, so both ramps left the plus or minus 20 half-step span after a few points, the retry found even fewer, and the trim failed. The narrow-range case at N = 18 failed the same way because the high gear had handed over before its integrator had settled.

The ramps now step the held integrator with its fraction and keep the modulator running, so the mean of the two steps is the frequency the loop held. The acquisition also requires the mean error of its last 16 cycles to lie within half the lock window before the trim starts, and a failed fit goes back through a fresh acquisition before its one retry. Both cases then locked with the trimmed gain within 3% of the model's.
