# loop: the preset from the DCO runs was 4.5 codes fast

The loop bench took its band and DAC code from DCO runs at the corner: the oscillator with its own bias, loads and phase buffers, ideal supplies behind 0.5 ohm and the DAC lines from voltage sources. In the CI run of 2026-12-20 at typ this gave code 131.5, but the closed loop settled near code 136: inside the loop's own deck (supplies through the package model, the logic's charge on VDD, the DAC and band lines driven by kit inverters) the ring ran about 14 MHz slower. The loop had to pull in that 0.56% frequency error, which took the edge error to +234 ps.

A development run of the loop deck held open (no start write, so the dividers stay in reset and the DAC holds the written code) read 2.4846 GHz at code 131 and 2.5001 GHz at code 136, which put the target at code 136.0 and confirmed the offset.

The bench now keeps the DCO runs for the band and a first code, then runs the loop deck held open at two codes six apart and takes the code on the line through them. Its first version read the frequency as a least-squares period over 38 to 46 ns; with VDD ringing at 500 MHz (loop-supply-ringing.md) that read 4.5 MHz low against the mean over whole reference cycles. The frequency is now the mean time of every run of N = 20 DCO edges in the window, which is what the divider counts, and the window runs from 38 to 52 ns.
