# No operating point with the counter and the bias cell

A deck holding bias, divbuf and the whole divider stopped before the transient. Dynamic and true gmin stepping failed, then source stepping. The counter alone converges by source stepping and the bias cell alone by gmin stepping, but not the two together. The stacked TSPC and NAND nodes that float while the clock is held low are the likely cause.

A .nodeset at the counter's reset state in spice/divider.sp (flop outputs, gated clock and inverted reset) then let gmin stepping complete. That .nodeset has since been removed from spice/divider.sp. A deck that starts with rst low still converges, because a nodeset is only a first guess.

The prescaler counter has other nodes, so the nodeset must name its reset state instead: a, b_b, ax and the counter outputs q0 and q1 at 0 V, and b, ay, bx, by and q1_b at VDD. With that nodeset the operating point still fails at the slow corner for M = 11 (2.75 GHz). The failure is reported in the bias cell's first HBT, as before, and is not yet mended.

The divider bench now starts its 2.75 GHz run from the operating point at M = 11 at every corner, with no nodeset. The counter has since gained keepers on its floating outputs. At slow (signoff sim, 2026-12-21, schematic, bias, divbuf, divider, refbuf and the TDC in one deck) the operating point converged, and every ratio that followed counted exactly, so the case is closed there and stays covered by the bench.
