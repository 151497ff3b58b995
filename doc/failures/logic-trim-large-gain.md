# Trim lost accuracy at large loop gain

Where one DAC code moves the phase by 10 half steps or more a cycle (the first-build blocks at fast, and the target DCO at twice its gain with a 2 ps TDC step), a ramp of two codes a cycle leaves only one or two points inside the plus or minus 20 half-step span. The logic bench (Icarus, 2026-12-21) showed a trimmed gain 14% low for the 2 ps case, and 24% high for the first-build fast blocks at N = 20 after a first retry at one code.

Two causes added up. One code of the modulator's dither moves the phase as far as the ramp's step, so a few points give a rough slope. Choosing points by their own error also biases the slope low, because near the edges of the span a point that reads low is kept and one that reads high is dropped. A sampled model of the ramps (300 trials at 12.9 half steps a code) gave a mean error of -9% from that choice alone.

A ramp with fewer than five points inside the span is now taken again at one code after a fresh acquisition. The retry runs the ramp pattern four times and fits the five middle points of every ramp, chosen by their place in the ramp and kept within twice the span. The same model gave no bias and 3% rms for that fit. In the bench every trimmed gain then lay within 6% of the model's.
