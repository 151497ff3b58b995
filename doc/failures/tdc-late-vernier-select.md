# TDC: frozen selects settle too late for the vernier stages and the resolve time (select mended, resolve time open)

This nine-compare TDC has two generated leaf cells, tdc_coarse and tdc_vernier, behind the tdc port list in spice/tdc.sp. It is in the history at commit 22c75c6 (generator scripts/tdc_schematics.py there), not in the tree. Each stage has a sense-amplifier compare, a frozen select and a pipe of two inverters. The first pipe inverter is the deadline tap. A NAND of the two taps closes the window (wn<k> rises) once the earlier edge has passed it, and after that nothing can set the select. The select latch (selb<k>) is held at the default, r earlier, while both sense nodes are high, and a d win pulls it over through two pmos in series, one gated by sd<k> and one by the window. Coarse stages switch with an AOI21 whose slow input needs no enable, and vernier stages with an extra pull-down leg on the later edge's inverter. Output latches close as ref falls. The cells have 485 transistors (299 and 186) beside the front end's kit cells.

We ran a development probe outside signoff (schematic, 2026-12-21, cells of commit f683c29, ref and div through 100 ohm with 50 ps edges, div 0.3 ns wide, 5 ps largest time step, trap), which reads every stage's residue from the saved edges of r<k> and d<k>.

| figure | typ | slow | fast |
|---|---|---|---|
| sign step T8 (ps) | 139 | about 210 | 97 to 100 |
| T7, d slowed / r slowed (ps) | 81.1 / 76.6 | | about 56 |
| T6, d slowed / r slowed (ps) | 39.2 / 36.8 | | about 28 |
| T5 (ps) | 19.2 to 22.2 | | about 14 |
| T4, d slowed / r slowed (ps) | 1.9 / 8.8 to 11.0 | | |
| T3, d slowed / r slowed (ps) | 1.0 / 6.9 to 9.9 | | |
| T2, T1, d slowed (ps) | 0.6, 0.3 | | |
| resolve after the later edge (ns) | 3.84 to 3.90 | over 3.9, stage 2 not reached | 2.67 to 2.72 |
| CPU (s per simulated ns / per conversion) | 1.59 / 12.8 | 1.52 / 12.5 | 1.49 / 12.3 |

The same probe at a 1 ps largest step (six lags near zero and at plus and minus 20 ps, 6.7 CPU s a simulated ns) moved the coarse residues by at most 0.3 ps against the 5 ps step and the vernier residues by up to 0.95 ps, so the vernier figures above carry about a picosecond of time-step error. At fast, a sweep of -40 to +40 ps in 4 ps steps read 1 reversal and a 12 ps flat with the provisional weights, and resolved 2.72 ns after the later edge. With div 0.3 ns wide at typ, lags of -0.8, +0.8, +3.5 and +3.9 ns read with the right sign (the positive ones through the done rule). Lags of -3.5 and -3.9 ns gave the sign compare the wrong decision (pattern 100010001) and read -1 half step, right in sign only by the weights of the stages below.

No output moved within 4 ns after the capture edge in the typ sweep, since the output latches open only with the next rise of ref. The typ sweep covered -40 to +40 ps in 2 ps steps. With the provisional weights it read 3 reversals, an 18 ps flat and a jump of 44 half steps across zero. The coarse stages behave as planned: their selects are set before the earlier edge reaches the switch, a compare undecided at the deadline leaves the default with a whole step, and a step depends on the decision before by 2 to 5 ps. The sign stage decides a 3 ps residue too late for its window, so it takes the default there, which the stages below absorb.

- The vernier steps depend on the direction of the select. Where the select must change (a d win), the set, the latch's inverter and the buffer that drives the r path's leg finish 10 to 100 ps after the earlier edge has reached the vernier inverter, so both legs are still in their default state and the step is near zero. Where the default stands, the step is 7 to 12 ps, twice the plan's.
- The set takes 70 to 140 ps after a one-sided edge at typ: the compare needs 45 to 65 ps behind the front end's slow edge, and the two series pmos then need 30 to 60 ps. A window long enough for it makes every stage about 300 ps at typ, so the code resolves 3.9 ns after the later edge at typ and not before capture at slow.
- A set that starts as the window closes leaves the select part way, and the weak keeper then takes up to 200 ps to finish it. With a longer settle in the vernier pipes (0.45 um inverters, not kept) a lag of -6 ps at typ set the sign select 215 ps after its window had closed, after the earlier edge had passed the switch, and the sign step came out at 66 ps. The keeper has to regenerate fast and still lose to the set, which these sizes do not give.
- The transient's own operating point converged with this version. An earlier version with an nmos set stack and a keeper did not, and the probe now starts from a supply ramp.

What would mend it, in order: a compare whose set reaches the select in one gate (for example a latch node set straight from the sense nodes' own footers), a window sized from the decision time of residues at each stage's margin rather than from the slowest tie, and vernier steps taken from a switched load on a node the select has settled before the pipe starts, so a late select moves neither path. None of these was tried.

## Later version: the compare as the select

In a later version (commit 0079167 in the history, not in the tree) the select latch and its pmos set stack were removed. The compare itself holds the decision, a kick at each stage's deadline pulls an undecided compare to the default (d earlier), and one inverter on each sense node drives the switches. With this the selects settle before the earlier edge reaches the switch. At typ the vernier selects of stage 3 settled 75 to 140 ps after the first edge, and the pipe ended 215 to 220 ps after it. The sign select settled by 236 ps at a tie of 0.1 ps against 245 to 251 ps. These figures come from the dev probe on the schematic at commit 888c9bc (2026-12-21, pipe inverters of L = 0.28 um, 5 ps largest time step). The committed pipes use L = 0.31 um for more margin. The late set is therefore mended. The resolve time and the direction dependence of the vernier steps remain open (doc/failures/tdc-kick-vernier-direction.md).
