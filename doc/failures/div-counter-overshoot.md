# Counter internal nodes swing past the rails at fast

We checked every sg13_lv device of the divider against the 1.32 V limit in a 12 ns transient of the whole divider at the fast corner (VDD 1.26 V, 4.0 GHz input, M = 8, schematic). div2 and cml2cmos stay under it, with 1.31 V at most. The counter does not. The stacked nodes inside the TSPC flops (n1 between the two input PMOS, n2 between the stage-two NMOS, and x) are coupled by the clock edges while they float, and reach 1.52 V and -0.24 V. That puts up to 1.52 V between two terminals of a flop device. Of the 129 lv devices, 81 exceed 1.32 V at some instant, most by tens of millivolts, and 23 exceed 1.40 V.

Stacked NAND nodes did the same where a static ratio input sat next to a moving one, up to 1.50 V. We moved every static input to the bottom device of its NAND, which brought the worst NAND to 1.42 V, and the divide ratios at typical, slow and fast did not change. The gates driven by flop outputs see up to 1.40 V, because those outputs overshoot as well.

The flop nodes are still open. Static levels are inside the supplies, so the excess is only the clock feedthrough of a dynamic node. A keeper on n1 and n2, or a flop whose clocked device sits on the rail side of each stack, is the likely fix.
