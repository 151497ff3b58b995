# settle: one oscillator cycle too many from the window's edges

The settle bench at typ (signoff sim, 2026-12-21) read a count error of 1 over the last 16 reference cycles, with the oscillator 86 ppm slow over the same window. The bench counted the behavioural oscillator's whole cycles from the first to the last of 16 divider edges and compared the count with 20 a divider cycle.

The behavioural divider makes its rising edge as the oscillator's count passes a multiple of N, so every divider edge falls on an output edge. In the runs at slow and fast of the same day the output edges at the 16 divider edges lay within 0.002 ps of them, and the count at every divider edge was an exact multiple of 20 (4380 to 4680 at fast). A window that opens and closes at the divider edges therefore counts either end edge or not by rounding. On the fast run's waveform the old window read a count error of 1, while the count itself advanced by exactly 300 cycles. No cycle was slipped.

The count window now opens and closes half an output period before the divider edges, so an output edge that ties with a divider edge is counted exactly once (`pheasant/settle.py`, `cycle_count`). The loop bench counts phase0, whose edges have no fixed relation to div, with the plain window.
