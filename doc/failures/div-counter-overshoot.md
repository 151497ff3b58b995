# Counter internal nodes swing past the rails at fast

No sg13_lv device may see more than 1.32 V between two terminals. At the fast corner VDD is 1.26 V, so every node of the chain must stay within about 60 mV of the rails. The divider bench takes the largest voltage between any two terminals of every sg13_lv device in div2, cml2cmos and the counter over all of its runs (figure `lv_max_v`, row divider_lv_voltage). In the first runs div2 and cml2cmos stayed under the limit and the counter did not.

## History

The first counter, a Johnson ring of six TSPC flops, reached 1.52 V and -0.24 V on the stacked nodes inside its flops, which float while the clock is low and are coupled by the clock edges. We moved every static NAND input to the bottom device, which brought the worst NAND to 1.42 V.

The prescaler counter that replaced it saw 1.66 V in a 12 ns transient at fast, 4.0 GHz and M = 10. The flop output q1 floated while the counter clock ax was low and was pulled up to 1.60 V, bx reached 1.48 V, and the internal nodes of the mode stack dipped to -0.28 V.

## Attempts in the divider bench

Every figure here is from the divider bench at the fast corner (schematic, every ratio at 2.0, 2.75 and 4.0 GHz, the TDC as load), signoff sim on 2026-12-21, unless a line says otherwise.

1. Weak keepers on every TSPC output that floats while its clock is low (a, b_b, and q of both counter flops), and wire estimates on every internal net. q1 now stays at 1.31 V at most, so the cause named above is gone. The largest figure was still 1.665 V, between bs2 and bx in the mode stack of the b flop (2.75 GHz). At typ it was 1.573 V and at slow 1.438 V, both in the same stack. The remaining offenders are nodes between two series devices. When the device next to the rail turns off, half of its channel charge lands on a node of about 1 fF and kicks it 0.2 to 0.3 V past the rail, so the device above it sees the whole supply plus the kick.
2. The mode term was formed by a static gate (mode = m1 q1 + m0 q0 not q1, then an inverter), so the b flop's pull-down was only the mode device above the a device. In a counter-only development deck at fast and 4.0 GHz (M = 8) the worst pair fell from 1.631 to 1.492 V, now bm against bx.
3. On top of that, both counter flops were static master-slave flops of transmission gates with weak keepers, so no node of theirs lay between two series devices. The development deck gave 1.485 V. In the divider bench the fast corner reached 1.551 V at 2.0 GHz, now on the static mode gate's own series nodes (mn2 against mode_b), and the slow corner 1.453 V (mn1 against mode_b), worse than attempt 1 there. At slow and 2.75 GHz the mode came too late after the counter clock: M = 10 and the second release of M = 11 each miscounted once. Attempts 2 and 3 were taken back, so the counter is the one of attempt 1.

With the counter of attempt 1 and wire estimates on every internal net of div2, cml2cmos and the counter, the runs of the clean-clone check of f45d97f gave 1.665 V at fast, 1.573 V at typ and 1.461 V at slow, each between a node of the b flop's mode stack and bx. There bm, bs2 and bs3 lay between two off devices whenever a and m0 were low, so they floated and were pulled to -0.33 V while bx was coupled to 1.34 V.

4. A counter with no node between two series devices and no dynamic node. Every flop is a master-slave flop of transmission gates and inverters, every gate is a pass mux whose off branch ties its output to a rail, and the reset devices sit on the weakly held storage nodes behind a slowed reset. Every node of the counter is driven at every moment, so no island is left. cml2cmos was rebuilt at the same time (see the note on div's duty) and keeps its latch node driven from one side or the other, and div2's reset input buffer was made small, since in a development deck at fast rst's edge had pushed rst_b 75 mV past the rail. The divider bench (`signoff sim`, schematic, 2026-12-22) gave 1.280 V at typ, 1.250 V at slow and 1.354 V at fast, so typ and slow are met. The runs of commit 5485c1c and those of 1b5b420, which has the same schematics, gave the same figures. The worst figures of each block at fast:

   | block | largest voltage | pair | run |
   |---|---|---|---|
   | counter | 1.354 V | db against vdd (a pass-mux output kicked to -0.09 V) | 4.0 GHz |
   | cml2cmos | 1.335 V | q against ground (the latch node kicked as the set device turns off) | 4.0 GHz |
   | div2 | 1.317 V | rst_b against div_rst | 4.0 GHz |

   Across the three fast runs 36 pairs exceed 1.32 V, all between 1.320 and 1.354 V, and every one is a driven node pushed 60 to 95 mV past a rail by the edge of a gate that couples into it: the clock edges on the transmission gates, the edge of q1 on sel, the output of an inverter fed back into its own input.
5. In a development deck (the bench's 4.0 GHz run at fast, cut to 22 ns, commit 5485c1c) 2 fF more on every internal net of the counter brought the counter's largest figure from 1.337 to 1.323 V, and cml2cmos stayed at 1.335 V. This was not kept, since the gain is small against the load it adds.
6. Both gates of every transmission gate switching together. The true clocks clk_t and a_t reached the flops through an always-on transmission gate sized to the delay of the inverter that makes clk_b and a_b, so that the charge the two gates inject into a storage node would cancel, and cml2cmos got lighter set and clear devices. In the development deck the counter's largest figure fell from 1.337 to 1.329 V and cml2cmos's from 1.335 to 1.325 V. The divider bench (`signoff sim`, schematic, commit 2280f1a, 2026-12-22) read 1.358 V at fast, between db and vdd at 4.0 GHz, and 1.352 V between da and ground at 2.0 GHz: the inputs of the prescaler flops now took the kick. div at slow and 2.75 GHz also narrowed to 0.478 of the counter clock. This was taken back, so the counter and cml2cmos are those of attempt 4.

## The kit's own cells

`scripts/kit_cell_overshoot.py` applies the same measure, with the bench's own code, to kit cells whose inputs come through two kit inverters from random 2 Gb/s data, each output driving one kit inverter. With the headers of the runs above (2026-12-22, schematic netlists of the kit):

| cell | typ | slow | fast |
|---|---|---|---|
| sg13g2_nand3_1 | 1.491 V | 1.405 V | 1.552 V |
| sg13g2_nand2_1 | 1.492 V | 1.404 V | 1.553 V |
| sg13g2_inv_1 | 1.322 V | 1.250 V | 1.390 V |
| sg13g2_dfrbp_1 | 1.368 V | 1.290 V | 1.479 V |

The NAND figures are between the node inside the NMOS stack and the output, the island that attempt 4 removed from the counter. The review read 1.76 V inside sg13g2_nand3_1 at fast with its own drive. Driven straight from one inverter off the 40 ps source edges, a development run of the same deck gave 1.696 V for it. Even the kit's inverter, whose input is the output of another kit inverter at a fan-out of three, sees 1.390 V at fast and 1.322 V at typ.

## Status

The row stays open at fast only. No node of the counter floats any more, and the remaining excess is the clock and data feed-through that the kit's own inverter and flop show at the same corner. Meeting 1.32 V at fast would need every node of the chain to stay within 60 mV of the rails while the gates around it switch in a few tens of picoseconds, which the kit's own cells do not do either.
