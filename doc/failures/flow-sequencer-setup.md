# The sequencer's curve correction misses the reference period by 14 ns at slow

In the first run of the `flow` bench (2026-12-22, commit 7c922fe, `signoff sim signoff/pll.toml flow --corner typ`), the flow's own report after global routing gave a worst setup slack of -14.04 ns at slow against the 8 ns reference period, with 533 failing endpoints. The worst path runs from `sequencer.count_low[0]` to `sequencer.divide_numerator[27]` and arrives 23.1 ns after the clock edge. Repair after the tree and after global routing moved it by under 0.4 ns. Setup at fast, every hold check and the div domain were met at that stage (worst hold 0.06 ns at fast, div at 2.69 ns against 4 ns).

The cause is the arithmetic of the local gain and the curve correction in `pll_sequencer.sv`. The curve residual is a product of the curve slope and the target code, the slope is a product of the rise difference and the code offset, and the rises are products of the counts and the middle code. That is three multipliers in a chain, up to 29 by 9 bits, then a magnitude, a shift and an add into the divider's numerator, all inside one reference cycle. The sequencer alone mapped to 14,334 cells (150,000 um2) when synthesised apart, of the logic's 34,410 cells after synthesis.

Most of the chain starts at registers that do not change near its use. The counts and the middle code are written at least 16 cycles before the curve state reads them, while the shared divider runs. The target code is written in the cycle before, so the products of the target code are a true one-cycle path.

We have not changed the RTL. The fix is in the RTL, either of two ways:

- Compute the products of the counts and the middle code into registers during the divider's 16 cycles, so that only products of the target code remain in the last cycle, or
- Compute the products one at a time on one shared multiplier over added states.

The first keeps every cycle and adds registers. The second moves the states after the curve by some cycles, so the logic bench must be run again and its figures compared. A multicycle exception from the count registers alone would not cover the path from the target code.
