# High gear ran away from a short secant

The logic bench (Icarus, signoff sim 2026-12-21) failed four checks of case `trim_gain2x_step2ps`, in which the oscillator gain is twice the target's and the TDC step is 2 ps. The high gear started from a saturated TDC at +464 ps, the phase drifted to +3.3 ns before it turned, and the acquisition reached the window only after its second 256-cycle timeout, so cal_fail rose at cycle 1323.

The calibration handed the loop code 118, while the loop settled at 130 to 131. The secant from the interpolated code 89 to code 255 cuts the frequency curve short, because the DAC's gain grows by almost three times along the band and the frequency is exponential in it. Twelve codes at this gain are about 160 ps a cycle. With the binary TDC's full scale of 255 half steps, the high gear's proportional path corrects only 4.5 codes (58 ps a cycle), and its integral adds 0.14 codes a cycle, so the phase ran for 55 cycles before the frequency was right. The radix-1.8 weights (full scale 274) had locked this case only by a small margin.

The count at the secant's code is not measured, but the three counts (codes 0, the interpolated code and 255) already give a parabola, whose derivative scales the high gear. We now take one Newton step on that parabola from the secant's code, with the shared divider, and keep the result between the secant's ends. Ideal counts, rounded down, for the bench's cold starts (Python, not part of the bench) gave a worst offset of 7.5 codes instead of 13, and the rest is the counts' own resolution. The same case now starts at code 129, its TDC saturates for no cycle, and it locks at cycle 1226 with the trimmed gain within 1% of the model's.
