# Prescaler held b for two clocks at the slow corner

At the slow corner and 2.75 GHz the counter divided by 14 for M = 11, while the other ratios were exact. The b flop's input node bx was pulled low in each divide-by-three cycle and had to charge again through two 0.3 um PMOS in series during the next half clock. It reached only about 0.5 V in time, so the flop read a false mode and kept b high for a second clock.

We widened both PMOS of that pull-up to 1 um. bx now charges fully within half a clock, and M = 11 divides by 11 at slow, 2.75 GHz.
