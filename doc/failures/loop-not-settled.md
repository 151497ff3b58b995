# loop: the whole transistor loop at typ did not settle in 46 cycles

The loop bench at typ (CI run of 2026-12-20, schematic) preset band 7 and DAC code 131.5 from DCO runs at the corner, restarted the dividers with +10.8 ps of edge error and closed the loop in the high gear. The error then grew to +234 ps over seven cycles, came back through zero at cycle 31 and swung to -52 ps. Over the last 16 cycles the largest error was 74.7 ps and the drift -1146 ppm, against 20 ps and 100 ppm.

What we saw:
- The DAC settled near code 136, so the DCO inside the loop ran about 4.5 codes (14 MHz) slower than the preset measured with the DCO alone. The loop's supply package, the logic's charge on VDD and the drive of the DAC lines by kit inverters are the differences between the two decks.
- The filter gains were scaled for the TDC's slope near zero (about 1.7 ps a code). Between 50 and 150 ps the TDC transfer is nearly flat (codes 159 to 173), so the pull-in through that stretch had a small fraction of the intended gain, and the integrator took some 30 cycles to absorb the preset error.

This is the first recorded attempt. The next steps are to preset from the DCO with the loop's own supply network and DAC drivers, to raise the high gear's integral gain for the coarse region, and to make the TDC's fine section monotonic with steps near its target, after which the gains can follow its real slope.
