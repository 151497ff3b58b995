# No operating point with the counter and the bias cell

A deck holding bias, divbuf and the whole divider stopped before the transient. Dynamic and true gmin stepping failed, then source stepping. The counter alone converges by source stepping and the bias cell alone by gmin stepping, but not the two together. The stacked TSPC and NAND nodes that float while the clock is held low are the likely cause.

We put a .nodeset at the counter's reset state in spice/divider.sp (flop outputs, gated clock and inverted reset). Gmin stepping then completes. A deck that starts with rst low still converges, because a nodeset is only a first guess.
