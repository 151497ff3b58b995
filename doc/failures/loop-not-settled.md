# loop: the whole transistor loop at typ did not settle in 46 cycles (mended)

The loop bench at typ (CI run of 2026-12-20, schematic) preset band 7 and DAC code 131.5 from DCO runs at the corner, restarted the dividers with +10.8 ps of edge error and closed the loop in the high gear. The error then grew to +234 ps over seven cycles, came back through zero at cycle 31 and swung to -52 ps. Over the last 16 cycles the largest error was 74.7 ps and the drift -1146 ppm, against 20 ps and 100 ppm.

What we saw:
- The DAC settled near code 136, so the DCO inside the loop ran about 4.5 codes (14 MHz) slower than the preset measured with the DCO alone. The loop's supply package, the logic's charge on VDD and the drive of the DAC lines by kit inverters are the differences between the two decks.
- The filter gains were scaled for the TDC's slope near zero (about 1.7 ps a code). Between 50 and 150 ps the TDC transfer is nearly flat (codes 159 to 173), so the pull-in through that stretch had a small fraction of the intended gain, and the integrator took some 30 cycles to absorb the preset error.

A second attempt was made on a sampled model of the same loop rather than on transistors (`scripts/gain_sweep.py` on the tdc bench's typ transfer from the same CI run): the TDC's measured typ transfer (as steps), 3.1 MHz a code, the two-cycle delay of the RTL, the modulator, a preset 2 to 6 codes slow and a +10.8 ps start. With the present gains the model follows the transistor run closely (a peak near 250 ps, zero crossed after about 35 cycles). Over a grid of high-gear gains (Kp 176 to 1156, Ki 11 to 110 in the register's units) no setting brought the largest error over the last 16 of 39 cycles under 38.8 ps for every preset from 2 to 6 codes slow, and the best ones kept a limit cycle of 20 to 40 ps around the TDC's jump from code 123 to 139 near -6.5 ps. So the gains alone cannot meet the row with this TDC, and the gains in the RTL were left as they are.

Further runs, each the loop bench through `signoff sim` at typ (schematic) on 2026-12-20:

3. The TDC with balanced compare loads and steps near binary ratios (tdc-compare-load-offset.md, tdc-fine-compression.md), gains scaled to its slope near zero of about 3.1 ps a code (KP_HIGH 528, KI_HIGH 40; KP_LOW 264, KI_LOW 6), the code preset from the loop deck held open (loop-preset-offset.md), and the reference 130 ps later from edge 7 on, so that the start error is set by the bench. It started at -230 ps, overshot to +114 ps and kept swinging between -38 and +23 ps: 38.3 ps and 47 ppm over the last 16 cycles. A held-open run of the same deck showed VDD ringing by 0.26 V peak to peak (loop-supply-ringing.md).
4. With about 0.9 nF of partly damped decoupling on VDD and the preset read from whole 20-cycle spans: started at -217 ps, settled within about 15 cycles, then sat near -16 ps between -31 and -5 ps: 30.9 ps and 24.9 ppm. The slow div edge gave the TDC a static offset (loop-div-edge-offset.md).
5. With div driven by three inverters: started at -176 ps, crossed zero after 7 cycles, peaked at +60 ps and held the last 16 cycles between -9.9 and +8.9 ps: 9.9 ps and 92 ppm, both rows met. The DAC dithers between codes 134 and 135, and the edge error saws by about 2.3 ps a cycle at code 135 with a correction at each 134. One DAC code is 9.9 ps of divider phase a reference cycle, so the least-squares frequency figure over 16 cycles moves with where the window falls on that saw; 92 ppm leaves little margin against the 100 ppm limit.

6. With the die ground behind its own package wire and the decoupling retuned for 2 nH (loop-supply-ringing.md), the first-build TDC and logic, one held-open run for the preset and 56 cycles (signoff sim at typ, 2026-12-21): the dividers restarted 243 ps early, the loop crossed zero and over the last 16 of 49 closed cycles held 13.9 ps, but the frequency figure was 164 ppm and still trending (-1.3 ps a cycle over the last 16 against -2.9 over the 16 before, the mean shifting by -4.6 ps). The start error was set by where the restart fell, not by the bench, and the integrator had not absorbed it. The transient took 2745 CPU seconds, the preset runs 753.

The closed run now repeats the held-open run's writes with the preset code in place of the second code, so the dividers restart at nearly the same point of the ring's phase, and the reference is moved by the restart offset that the held-open run measured plus 150 ps. The bench prints the trend of the last 16 cycles and of the 16 before, and the shift of their means.
