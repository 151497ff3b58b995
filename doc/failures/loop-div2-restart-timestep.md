# loop: timestep too small in div2 at the second restart

With the DCO, divider, TDC and logic of 2026-12-21 merged, the loop bench's held-open run at typ (signoff sim, schematic, band 8, codes 165 and 171) stopped at 75.95 ns with "Timestep too small ... trouble with xtop.xdivider.xdiv2.xqs2", an HBT of div2. The held-open run presets and starts the first code at edge 4 and the second at edge 7, so the dividers are released at edge 6, held again at edge 7 while they run, and released again at edge 9 (76.1 ns). The run failed 0.15 ns before that release, as the reference edge of edge 9 arrived at the board, with div2 held in reset for the second time. The first release, at edge 6, passed.

The closed run of the loop bench uses the same two starts, so the loop bench could not run with the new blocks before this note was written, and the lock rows at typ have no figure from them. The last loop run that completed is the one with the first-build TDC and logic (loop-not-settled.md, run 6).

The loop bench now makes two held-open runs with one start each, at the two codes, so div2 is never held again from a running state, and the held-open runs have not stalled since. Whether div2 itself or only this deck had the trouble was not run down.
