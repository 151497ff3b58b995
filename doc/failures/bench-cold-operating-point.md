# div2 and tdc benches: no DC operating point at slow process and -40 C

At slow process and -40 C the tdc deck's transient found no operating point. Dynamic and true gmin stepping and source stepping all failed after "the temperature limiting function received NaN", and the transient's own start ("Transient op") stopped with trouble at node ref. The same failure had stopped the div2 deck there on the tree of the earlier crossing runs (doc/crossings.md). On the tree of 2026-12-22 (commit 9dc6fe6) the div2 deck still met the NaN, but dynamic gmin stepping then converged.

Both benches now start with every supply at 0 V and raise it along a half cosine, 0.5 ns long for tdc and 2 ns for div2 (`ramped` in pheasant/spice.py). The DC solve at zero supplies always converges, and the circuit reaches its operating point in the transient. The sources that ride on a supply (div2's ring stand-in and its rst) are now tied to the supply node, so they follow the ramp.

- The tdc deck's first edge stays at 2.0 ns, and every run starts with a warm cycle that no figure reads, so the simulated time did not grow.
- div2's first release moved from 6 to 16 ns, so that the bias cell has settled after the ramp (periphery-bias-slow-start.md).
- At typ the tdc bench read as from the DC start on commit 9dc6fe6 (signoff sim, 2026-12-22) except at one sweep point. At -20 ps the reading is -11 half steps against -9, a near-tie decision, so the reversals fell from 5 to 4 and the time-step figure rose from 0.108 to 0.130 ps. The div2 bench's figures at typ, slow and fast moved by under 1%.

A linear ramp (PWL) was tried first and stalled the time step in div2's and divbuf's HBTs: at ss_bcs just after the end of a 1 ns ramp (divbuf xqa[3] at 1.125 ns), and at slow at the end of a 2 ns ramp (div2 xqm1 at exactly 2 ns). ngspice then printed "incomplete or empty netlist" as its last line, which hid the stall in signoff's one-line summary. A failed run's message now ends with the first failure line. The half cosine has no corner and no breakpoint, and these decks ran through.

A DC solve that still fails now stops the bench with "no DC operating point" and the node ngspice names. The message leaves out ngspice's "timestep too small", so the benches that retry a stall with Gear integration do not take it for one.
