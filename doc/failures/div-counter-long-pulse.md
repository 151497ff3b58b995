# Counter: div stayed high for half the div period

The counter drove div from the inverse of its first Johnson flop, so div was high for two of the four prescaler cycles, about 4 ns at N = 16. The TDC's sign compare re-arms after ref falls, and a div still high at that moment latches it the wrong way. The design review of the first transistor loop showed this with the tdc bench at typ and the counter's real width (4.01 ns): code 127 for lags of +0.6 to +1.4 ns, +3.2 to +3.8 ns and -0.38 to -1.78 ns, so pull-in could stall or lock falsely.

div is now a pulse one clock low phase wide. A static NOR decodes the counter state q0 = 1, q1 = 0 (sel), and a three-input NAND of the inverted clock, the prescaler output a and sel drives the same three inverters as before (0.8/0.4, 2.4/1.2 and 6/3 um). a is high for exactly one clock period in each prescaler cycle, from one rising clock edge to the next, so the gate opens for the one low phase of the clock inside it. The rising edge of div follows the falling edge of the counter clock through the clock inverter and the gate, and the falling edge follows the next rising clock edge.

Two races were checked by construction and then in the runs below:

- clk_b must fall before a moves after a rising clock edge. The clock inverter is one stage, while a moves two stages after the edge (ay, then a), so div never shows a runt at either end of the a pulse.
- sel changes only at a prescaler boundary, where ax rises half a clock before a does, so sel is settled while a is low.

sel picks the state before the counter wraps to its reset state, so the first div edge after a restart comes near one div period after the release, as before. In reset sel is low (q0 = q1 = 0), so div stays low whatever a holds.

The divider bench (signoff sim, 2026-12-21, schematic with the wire estimates of every cell, after the restart fix) counted every ratio exactly at every corner, and each first edge after a release landed at the same time for both release phases. The pulse follows the clock's low phase, so its width is set by the duty of cml2cmos's output, which is short at fast.

| corner | input | div width | share of the counter clock | first rising edge after release, M = 8 / 9 / 10 / 11 |
|---|---|---|---|---|
| typ | 2.0 GHz | 0.465 to 0.466 ns | 0.47 | 6.20 / 6.20 / 8.20 / 8.20 ns |
| typ | 2.75 GHz | 0.329 to 0.330 ns | 0.45 | 5.02 / 5.02 / 6.47 / 6.47 ns |
| slow | 2.0 GHz | 0.479 to 0.480 ns | 0.48 | 6.38 / 6.38 / 8.38 / 8.38 ns |
| slow | 2.75 GHz | 0.334 to 0.335 ns | 0.46 | 4.84 / 4.84 / 6.30 / 6.30 ns |
| fast | 2.0 GHz | 0.432 ns | 0.43 | 6.09 / 6.09 / 8.09 / 8.09 ns |
| fast | 2.75 GHz | 0.297 to 0.298 ns | 0.41 | 4.92 / 4.92 / 6.37 / 6.37 ns |
| fast | 4.0 GHz | 0.158 to 0.159 ns | 0.32 | 3.53 / 3.53 / 4.53 / 4.53 ns |

The first edges are for a release at 0.3 of an input period. A release at 0.8 moved the first edge by 0.18 to 0.25 ns (half an input period) the other way, so the edge lands on the same input clock edge. The first three prescaler cycles after a release take their mode from m1 alone, so M = 8 and 9 share a first edge, as do M = 10 and 11 (see the note on the restart state, which this table follows).

At fast and 4.0 GHz the pulse was 0.32 of the counter clock, under the 0.35 that the bench allows. The counter clock now comes from a converter of balanced duty, and every pulse lies between 0.51 and 0.56 of the counter clock (see the note on div's duty).
