# TDC: code not final by capture at the slow corner (open)

In the slow run of bench tdc (schematic, first version) the last code bit settled up to 5.0 ns after the later input edge, against 3 ns required and the 4 ns capture on the falling edge of ref. The edges passed seven pipe stages in series, each a long-L inverter plus a select gate or a vernier driver, and every delay grows by about half at slow.

The lighter compare resolves a tie of 8 ps in about 100 ps at typ, so the pipes could shrink. The slow run of bench tdc (schematic) now settles in 3.20 ns and the typ run in 2.03 ns. The sign stage keeps a pipe of L = 0.9 um for ties near zero (tdc-slow-tie.md), and that costs about 150 ps at slow.

The row is still missed by 0.2 ns. Shorter vernier pipes would meet it, but only once the vernier steps stop depending on the decisions before them (tdc-fine-compression.md).
