# TDC bench: CPU time far over its budget (open)

The tdc bench runs 111 reference cycles in two halves of the main transient (the 1 ps sweep over plus and minus 40 ps, the stage cycles and the sign cases), 12 cycles again at a 1 ps step to show convergence, and five runs of seven to nine cycles for the range search. At typ on the binary TDC it took 1234 CPU seconds in one main transient (`signoff sim`, 2026-12-21, commit 3235a2e, schematic), against a budget of 300. A second run at typ took 1154, and one at slow 1265. The nine-compare TDC (485 transistors in its two cells) took 2631 CPU seconds at typ (2026-12-22). The machine was shared with other simulations throughout.

Almost all of it goes into the windows of small steps. A window of 3 ns at the step that converges takes about 1250 time points, and every time point of the binary TDC costs about 4.4 ms (PSP devices through OSDI). The whole run had 280,000 time points: 172,000 in the main transient, 48,000 in the 1 ps run and 59,000 in the range search.

## What the time step does

We ran nine reference cycles near zero on the binary TDC at typ with several step controls and compared each stage's residue with a run at a 1 ps largest step (development decks, 2026-12-21, schematic). Edges are found by a cubic through four points. Linear interpolation on points 5 ps apart alone moves a residue by 0.16 ps, and at 10 ps by 0.7 ps, so the first decks below read more than the step itself moved.

| step control | CPU s | time points | largest move (ps) | mean move (ps) |
|---|---|---|---|---|
| 25 ps largest step (the first build's bench), linear edges | 12.7 | 3,243 | 7.3, and one sign decision taken the other way | 2.05 |
| 10 ps largest step | 28.1 | 7,655 | 0.97 | 0.20 |
| 5 ps largest step, linear edges | 46.5 | 15,041 | 0.35 | 0.09 |
| 3 ps largest step | 79.7 | 24,933 | 0.37 | 0.04 |
| breakpoints every 10 ps in the windows, 300 ps outside, linear edges | 40.3 | 12,809 | 2.71 | 0.60 |
| breakpoints every 7.5 ps in the windows, 300 ps outside | 57.2 | 16,694 | 2.88 | 0.59 |
| quadrature dummies (2.8 ps in the windows), 200 ps outside | 47.3 | 11,813 | 3.96 | 1.07 |
| quadrature dummies (2.8 ps in the windows), 50 ps outside | 50.4 | 12,436 | 0.64 | 0.06 |
| quadrature dummies (2.8 ps in the windows), 25 ps outside | 54.0 | 13,369 | 0.43 | 0.04 |
| 1 ps largest step | 206 | 74,218 | reference | |

- A dense PWL of breakpoints is worse than a plain step limit. At each breakpoint ngspice restarts at first order with a tenth of the step, and the residues moved by 0.5 to 2.9 ps.
- The step outside the windows matters too. With 200 ps there, the state that the next cycle starts from was off enough to move residues by up to 4 ps.
- The bench therefore keeps a 25 ps largest step everywhere and limits the step inside each window with two RC pairs apart from the circuit, driven in quadrature by B sources over the window only, so that truncation error holds the step near 2.8 ps there. This costs about a third less than a 3 ps limit over the whole run.
- The largest move in the table comes from one stage whose compare was within a fraction of a picosecond of a tie. Away from it every residue moved by under 0.1 ps. In the bench's own check on its first ten stage cycles the largest move was 0.159 ps.

## What would bring it nearer

The nine-compare TDC costs about twice as much a time point as the binary TDC. Nothing in the bench's plan can recover a factor of four to nine:

- The 1 ps sweep over plus and minus 40 ps is 81 cycles, two thirds of the main transient.
- The convergence check costs about a fifth of the bench, and the range search another fifth.
- A 5 ps step in the windows saves about 40% of the points but moved residues by about 0.3 ps in the table above, over the 0.2 ps that the bench allows.

The budget or the sweep's resolution needs to change, or the TDC's cost a time point.
