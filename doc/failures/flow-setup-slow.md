# The logic's arithmetic misses the reference period by up to 14 ns at slow

In the first run of the `flow` bench (2026-12-22, commit 7c922fe, `signoff sim signoff/pll.toml flow --corner typ`), we timed the globally routed design (`5_1_grt.odb`, global routing parasitics, the committed constraints with the clocks propagated and the 5% derate). The worst setup slack was -14.04 ns at slow and -1.18 ns at fast against the 8 ns reference period, with 532 failing endpoints at slow. Hold was met at both corners (0.37 ns at slow, 0.06 ns at fast), and so was the div domain. Repair after the tree and after global routing moved the worst path by under 0.4 ns.

| block | worst slack at slow | endpoints failing | path |
|---|---|---|---|
| sequencer | -14.04 ns | 96 | counts, middle code and target code through the local gain and curve residual into the divider's operands |
| filter | -12.40 ns | 44 | retimed TDC code through the weighted sum, both gain products and the integrator into the DAC code |
| trim | -7.39 ns | 349 | ramp products and the fit's cross products |
| lock detection | -1.42 ns | 34 | error magnitude against the window and the frame sums |
| registers | -0.18 ns | 1 | |
| TDC capture on the falling edge | -0.06 ns | 8 | rst_n with the placeholder input delay of 2.0 ns, in half a period |

The cause is arithmetic that the RTL asks for in one reference cycle. The curve residual is a product of the curve slope and the target code, the slope is a product of the rise difference and the code offset, and the rises are products of the counts and the middle code, three multipliers in a chain up to 29 by 9 bits. From the target code alone, written the cycle before, the path arrives 21.0 ns after the edge (-11.9 ns). The filter path runs from the retimed TDC code (edge n + 1) to the DAC register (edge n + 2) through two 17 by 10 bit products and arrives 21.5 ns after the edge. That path is the loop's own one-cycle delay (`rtl/README.md`), so a multicycle exception is not open to it. The sequencer alone mapped to 14,334 cells (150,000 um2) when synthesised apart, of the logic's 34,410 cells.

We have not changed the RTL. The fix belongs there:

- The filter needs its products in fewer levels (gains as a few shifted terms, or a carry-save sum of both paths) or a pipeline stage, which adds a cycle to the loop's delay and has to go through the model and the logic bench.
- The sequencer's and the trim's products are read in states that wait for the shared divider. They can be computed one at a time on one shared multiplier over added states, or their products of the counts can be registered during the divider's 16 cycles. Either moves some states or adds registers, so the logic bench must be run again and its figures compared.
- The rst_n input delay is a placeholder and waits for the block that drives it.
