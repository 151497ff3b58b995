# Behavioural divider lost count while released

In the first 200-cycle run of `benches/behavioural_loop.py` the loop held a steady edge error of about 20 ps in the high gear while the oscillator ran at 2.51 GHz, 0.4% above 20 times the reference. After the shift to the low gear the error ramped up by about 1.3 ps a cycle and reached 117 ps, so the run showed no lock.

The behavioural divider integrates the oscillator frequency on a count node and clears it through a reset term scaled by the div_rst line. The released line still sat a few microvolts above ground, and that small fraction of the reset conductance, multiplied by a count that grows to a few hundred, took a share of the count current that grew through the run. The divider thus divided by more than 20, and by more as time went on.

We now drive the reset from a clamped switch that is exactly zero below 0.3 VDD on div_rst, so a released divider integrates the frequency alone.
