# TDC: kicked compares regenerate slowly and the vernier steps depend on their direction (open)

In this version the compare is the frozen select. There is no select latch, and each stage has these parts:

- the 10-transistor compare (cross-coupled pair sr/sd with footers gated by r<k> and d<k>)
- a kick, an nmos stack from sd<k> to ground gated by sr<k> and by the stage's deadline w<k>, with a mirror stack on sr<k> whose lower gate is tied off
- one inverter on each sense node (sel<k> from sr<k>, selb<k> from sd<k>)
- a pipe of a tap inverter and three inverters, where the taps of both paths feed the NAND that starts the deadline

Coarse stages switch with the AOI21 of the first attempt, and vernier stages with a pull-down leg on the later edge's inverter, enabled by the select. The two cells have 562 transistors (344 and 218).

We ran the development probe outside signoff on the schematic at commit 23d1441 (2026-12-21). ref and div came through 100 ohm with 50 ps edges, div was 0.3 ns wide, and the probe used a 5 ps largest time step with trap.

- **A tie regenerates slowly.** With both inputs high, the sense nodes of a tie settle near 0.55 V. Both latch devices are then close to threshold, and the difference grows with a time constant near 40 ps at typ. A residue of 0.05 ps at the sign compare reached the select inverters' threshold 100 ps after the deadline. The kick's upper gate sits on sr<k> at that same 0.55 V, so it adds little current. It does not speed a tie that already leans to r, and it works against one. Widening the latch pmos to 2 um and the kick to 2 um made this worse (sign select 260 to 410 ps after the first edge, past the 255 ps pipe), so both went back to 1 um. The pipes then had to stay near 250 ps a stage at typ. The code resolves 3.4 to 3.5 ns after the later edge at typ, and at slow the last compares are not reached before capture.
- **The vernier steps depend on the direction.** With identical switches on both paths, the step where r is sped up (q<k> = 0, selb<k> on) is a third to a half of the step where d is sped up. At typ this was 1.15 against 3.64 ps in stage 1, 1.30 against 3.27 ps in stage 2, 3.65 against 5.56 ps in stage 3 and 4.8 against 9.8 ps in stage 4. The cause was not found in the time available. The select inverters and their loads are the same on both sides, apart from the output latch on selb<k>.

What would mend it, in order:

- A compare that regenerates at a higher common mode, for example with the footers released after the first edge or a stronger pmos pair with less load on the sense nodes. The deadline could then come earlier and the pipes could be shortened.
- A waveform comparison of the two directions at one vernier stage, to find the asymmetry before any further sizing of the legs.
