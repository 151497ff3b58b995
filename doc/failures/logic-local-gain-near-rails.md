# Counted gain wrong near the ends of the DAC

The high gear and the lock window were first scaled from the secant between the interpolated code and the end on the target's side, or from the whole chord where that secant spanned fewer than 64 codes. Near the ends of the DAC the gain differs from the chord's mean by up to 40% (the DAC's gain runs from 0.5 to 1.4 of its mid-code value). The logic bench (Icarus, 2026-12-21) showed 6.4 dB of high-gear peaking for the first-build blocks at typ with N = 18 (target at code 220), and a lock window of 11 half steps where 7 give 10 ps.

The logic now takes the gain at the target code from the derivative of the parabola through the three counts (codes 0, the interpolated code and 255), and keeps the interpolated count at least 32 codes from either end. The same case then gave 2.1 dB and a window within one half step of 10 ps.
