# TDC bench: CPU time far over its budget (open)

The TDC now has 657 transistors (327 in the coarse section, 330 in the vernier) against 118 before, because it has nine compares, each with its own re-arm pulse, output latches and eight-inverter vernier pipes. Development decks at typ (schematic, 2026-12-21) cost about 6 CPU seconds per simulated nanosecond at a 5 ps largest time step (seven reference cycles, 58 ns, 330 to 354 CPU seconds).

The bench as written runs 183 reference cycles a corner: the fine sweep (81 lags and a warm-up cycle in two decks, at a 1 ps time step), the range grid (22 lags), the two sign sweeps (22 lags each) and two rounds of range search (14 lags each). At 6 s/ns and about twice that for the fine sweep, that is some four CPU hours a corner, against about 8 CPU minutes, and a mismatch sample (the fine sweep alone) about two CPU hours, against 40 seconds.

The bench has therefore not been run through signoff. What would bring it near its budget, in order of effect:

- A shorter fine sweep step where the transfer allows it, or a 1 ps time step only near each edge (ngspice has one largest step per run).
- A lighter compare. The re-arm chain, pulse gate and latch inverters are about 40% of the devices.
- Fewer lags in the sign sweeps. The wrong-sign cases found so far lie near the wrap at half a period.
