# Counter: div stayed high for half the div period

The counter drove div from the inverse of its first Johnson flop, so div was high for two of the four prescaler cycles, about 4 ns at N = 16. The TDC's sign compare re-arms after ref falls, and a div still high at that moment latches it the wrong way. The design review of the first transistor loop showed this with the tdc bench at typ and the counter's real width (4.01 ns): code 127 for lags of +0.6 to +1.4 ns, +3.2 to +3.8 ns and -0.38 to -1.78 ns, so pull-in could stall or lock falsely.

div is now a pulse one clock low phase wide. A static NOR decodes the counter state q0 = 1, q1 = 0 (sel), and a three-input NAND of the inverted clock, the prescaler output a and sel drives the same three inverters as before (0.8/0.4, 2.4/1.2 and 6/3 um). a is high for exactly one clock period in each prescaler cycle, from one rising clock edge to the next, so the gate opens for the one low phase of the clock inside it. The rising edge of div follows the falling edge of the counter clock through the clock inverter and the gate, and the falling edge follows the next rising clock edge.

Two races were checked by construction and then in the runs below:

- clk_b must fall before a moves after a rising clock edge. The clock inverter is one stage, while a moves two stages after the edge (ay, then a), so div never shows a runt at either end of the a pulse.
- sel changes only at a prescaler boundary, where ax rises half a clock before a does, so sel is settled while a is low.

sel picks the state before the counter wraps to its reset state, so the first div edge after a restart comes near one div period after the release, as before. In reset sel is low (q0 = q1 = 0), so div stays low whatever a holds.

The divider bench (signoff sim, 2026-12-21, schematic) counted every ratio exactly at 2.0 and 2.75 GHz at typ and slow. Widths were 0.474 to 0.475 ns at 2.0 GHz and 0.340 to 0.341 ns at 2.75 GHz at typ, and 0.490 to 0.491 ns and 0.349 to 0.350 ns at slow, against half a clock of 0.50 and 0.36 ns.
