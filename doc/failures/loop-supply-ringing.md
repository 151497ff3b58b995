# loop: VDD rang at 500 MHz after every reference edge

The loop bench draws the logic's 13 pC from VDD after each reference edge, and each supply reaches the die through 0.2 ohm and 1 nH. With 100 pF of MIM on VDD the package and the on-chip capacitance form a tank near 500 MHz with a Q near 16. A development run of the loop deck held open (dividers in reset, band 7, DAC code 132, typ, schematic) saved VDD and VCC: VDD swung from 1.071 to 1.327 V, 0.26 V peak to peak, in every reference cycle, VCC by about 20 mV, and the ring's period by 15% peak to peak (367 to 429 ps) with the same 2 ns cycle. The TDC compares its edges during that swing, and the DAC lines, driven from VDD by kit inverters, carried it into the ring.

Two things hid it: the top netlist's comment expected a dip of tens of millivolts (13 pC on 100 pF is already 130 mV before any ringing), and the least-squares frequency over a window that holds no whole number of ringing cycles moved by 4.5 MHz with the window (loop-preset-offset.md).

VDD now has about 0.9 nF: the 100 pF of MIM, 400 pF of thin-oxide NMOS gate (eight devices of 200 fingers, 10 by 2 um each) directly, and 400 pF more through 1.05 ohm of rsil, near sqrt(L/C) so that the tank is damped. An RLC model of the package and the logic's pulse was used to choose the split (22 mV peak to peak against 370 mV for 100 pF alone). In the same development run with the new network VDD stayed between 1.184 and 1.206 V, VCC moved by under 1 mV after start-up, and the ring's period by 1% (399.8 to 403.9 ps).

The NMOS decoupling costs about 0.064 mm2 of thin oxide and some 30 uA of gate leakage at typ; the MIM plates sit above other circuits.

## The ground had no package path

The network above was sized with a package path on VDD and VCC only. The die ground was the deck's node 0, so the loop that the logic's pulse sees had 1 nH, not 2 nH, and 0.9 nF with 2 nH rings near 119 MHz, beside the logic's 125 MHz. The bench now puts the die ground behind its own 0.2 ohm and 1 nH, with every on-die block, the lane loads and the logic's cells on it. An RLC model of the package with the old network and the ground path gave 31 mV peak to peak on VDD - VSS and 23 mV on VCC - VSS, against 22 mV for the 1 nH case above.

VDD now has 800 pF behind the 1.05 ohm damper instead of 400 pF, and VCC gained 300 pF of MIM behind 2.9 ohm of rsil, because the ground's inductance carries the logic's pulse into VCC - VSS as well. In the held-open run of the loop bench at typ (2026-12-21, schematic) VDD - VSS moved by 19.3 mV, VCC - VSS by 9.1 mV and the ground by 10.8 mV peak to peak, and the ring's period by 0.9% (doc/supply_ripple.md).
