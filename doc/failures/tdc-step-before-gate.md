# TDC: a step taken before the select gate is eaten by a late decision (mended in that design)

In one development version of the waiting-branch TDC (after commit bddf389, not committed), each path split its pipe into a short and a long tap, each a pair of inverters, with the step made by a gate load on the long pair. One dynamic gate a path then took the short tap under the other side's select and the long tap under its own select. The aim was equal slopes at the stage output whatever branch fired.

A development probe outside signoff at typ (2026-12-22, lags of -20, -3.5, -0.5, 0.5, 3.5 and 20 ps after one warm cycle) read a residue of 8.5 ps after the sign stage for an input of -0.36 ps, where +124 or -128 ps were due. The long tap runs while the compare is still undecided, so a decision that comes after the short tap but before the long tap releases the later edge at the decision and the earlier edge at the end of its long tap, and the stage applies only part of its step. The transfer then folds back near every tie.

The step delay must come after the gate that waits for the select, as in the cells of commit 7ef07ac, where the long branch NAND is followed by the step's inverter pairs (coarse stages) or is itself the slower stack (vernier stages).
