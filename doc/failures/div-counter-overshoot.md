# Counter internal nodes swing past the rails at fast

We check every sg13_lv device of the divider against the 1.32 V limit in a 12 ns transient of the whole divider at the fast corner (VDD 1.26 V, 4.0 GHz input, schematic). div2 and cml2cmos stay under it, with 1.31 V at most. The counter does not.

The first counter, a Johnson ring of six TSPC flops, reached 1.52 V and -0.24 V on the stacked nodes inside its flops, which float while the clock is low and are coupled by the clock edges. We moved every static NAND input to the bottom device, which brought the worst NAND to 1.42 V.

The prescaler counter that replaced it (M = 10, same run) is no better. 45 of its lv devices exceed 1.32 V at some instant, and the worst sees 1.66 V. The main offender is q1, which floats while the counter clock ax is low and is pulled up to 1.60 V, so the q1 inverter and the mode stack see 1.6 V across gate and source. bx, the b flop's input node, reaches 1.48 V, and the internal nodes of the mode stack dip to -0.28 V.

This is still open. A weak keeper on q0 and q1 that turns the flop outputs static, or clamping q1 through its inverter, is the likely fix. Each costs two devices a node.
