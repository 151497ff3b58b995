# Counter internal nodes swing past the rails at fast

No sg13_lv device may see more than 1.32 V between two terminals. At the fast corner VDD is 1.26 V, so every node of the chain must stay within about 60 mV of the rails. The divider bench takes the largest voltage between any two terminals of every sg13_lv device in div2, cml2cmos and the counter over all of its runs (figure `lv_max_v`, row divider_lv_voltage). div2 and cml2cmos stay under the limit. The counter does not.

## History

The first counter, a Johnson ring of six TSPC flops, reached 1.52 V and -0.24 V on the stacked nodes inside its flops, which float while the clock is low and are coupled by the clock edges. We moved every static NAND input to the bottom device, which brought the worst NAND to 1.42 V.

The prescaler counter that replaced it saw 1.66 V in a 12 ns transient at fast, 4.0 GHz and M = 10. The flop output q1 floated while the counter clock ax was low and was pulled up to 1.60 V, bx reached 1.48 V, and the internal nodes of the mode stack dipped to -0.28 V.

## Attempts in the divider bench

Every figure here is from the divider bench at the fast corner (schematic, every ratio at 2.0, 2.75 and 4.0 GHz, the TDC as load), signoff sim on 2026-12-21, unless a line says otherwise.

1. Weak keepers on every TSPC output that floats while its clock is low (a, b_b, and q of both counter flops), and wire estimates on every internal net. q1 now stays at 1.31 V at most, so the cause named above is gone. The largest figure was still 1.665 V, between bs2 and bx in the mode stack of the b flop (2.75 GHz). At typ it was 1.573 V and at slow 1.438 V, both in the same stack. The remaining offenders are nodes between two series devices. When the device next to the rail turns off, half of its channel charge lands on a node of about 1 fF and kicks it 0.2 to 0.3 V past the rail, so the device above it sees the whole supply plus the kick.
2. The mode term was formed by a static gate (mode = m1 q1 + m0 q0 not q1, then an inverter), so the b flop's pull-down was only the mode device above the a device. In a counter-only development deck at fast and 4.0 GHz (M = 8) the worst pair fell from 1.631 to 1.492 V, now bm against bx.
3. On top of that, both counter flops were static master-slave flops of transmission gates with weak keepers, so no node of theirs lay between two series devices. The development deck gave 1.485 V. In the divider bench the fast corner reached 1.551 V at 2.0 GHz, now on the static mode gate's own series nodes (mn2 against mode_b), and the slow corner 1.453 V (mn1 against mode_b), worse than attempt 1 there. At slow and 2.75 GHz the mode came too late after the counter clock: M = 10 and the second release of M = 11 each miscounted once. Attempts 2 and 3 were taken back, so the counter is the one of attempt 1.

The row stays open. With the counter of attempt 1 and wire estimates on every internal net of div2, cml2cmos and the counter, the final runs gave 1.664 V at fast (2.75 GHz), 1.573 V at typ and 1.451 V at slow, each between a node of the b flop's mode stack and bx. Every pair above the limit is a node between two series devices, or a dynamic node of the prescaler's TSPC flops that floats while its clock is low, and both kinds run at the full counter clock (up to 2 GHz at fast). In the development deck even static nodes of the counter (ax, b, div_n) reached 1.33 V at fast. We take it that the clock edges couple through the gate-drain capacitance there, so slower clock edges inside the counter are the next thing to try.
