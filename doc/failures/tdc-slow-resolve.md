# TDC: code not final by capture at the slow corner (open)

In the slow run of bench tdc (schematic) the last code bit settles up to 5.0 ns after the later input edge, against 3 ns required and the 4 ns capture on the falling edge of ref. In 78 of the 142 swept cycles the code read at 4 ns differs from the final one. The typ run settles in 3.4 ns.

The edges pass seven pipe stages in series, each a long-L inverter plus a select gate or a vernier driver, and each stage must outlast the release of the compare before it. At slow every one of these delays grows by about half.

No fix is in place yet. A faster compare would let every pipe shrink.
