# model: the kick run's frequency bent the DCO curve handed to the RTL

The bench first fitted the band's curve through the DCO runs at codes 0, 128 and 255 and the kick run's frequency at the working code. The kick run steps four times finer and reads its frequency after the bias has settled, and it came out about 3% below the DCO runs' curve at typ. A cubic through the four points then had a negative gain at mid-code, and the RTL's cold start around those blocks timed out in acquisition twice and raised cal_fail at every ratio (model bench at typ, 2026-12-21, lock_time_us = 20).

The curve, the working code's frequency and the oscillator gain now come from the DCO runs alone. Rerunning the RTL part on the blocks measured by that day's typ, slow and fast runs gave lock at every ratio in 8.4 to 10.0 us, low-gear bandwidths of 3.9 to 4.6 MHz with 0.44 to 0.47 dB of peaking, and 1.5 to 1.9 dB in the high gear.

Run: model bench at typ, `signoff sim`, 2026-12-21 (schematic), and the RTL part rerun from the typ, slow and fast run folders.
