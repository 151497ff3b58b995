# loop: timestep too small in div2 at the second restart

With the DCO, divider, TDC and logic of 2026-12-21 merged, the loop bench's held-open run at typ (signoff sim, schematic, band 8, codes 165 and 171) stopped at 75.95 ns with "Timestep too small ... trouble with xtop.xdivider.xdiv2.xqs2", an HBT of div2. The held-open run presets and starts the first code at edge 4 and the second at edge 7, so the dividers are released at edge 6, held again at edge 7 while they run, and released again at edge 9 (76.1 ns). The run failed 0.15 ns before that release, as the reference edge of edge 9 arrived at the board, with div2 held in reset for the second time. The first release, at edge 6, passed.

The closed run of the loop bench uses the same two starts, so the loop bench could not run with the new blocks before this note was written, and the lock rows at typ have no figure from them. The last loop run that completed is the one with the first-build TDC and logic (loop-not-settled.md, run 6).

Not mended yet. The case to run first is the held-open deck alone (`open/open.sp` in the loop bench's run folder), which takes about 15 minutes. What to try: a release that does not come while div2 is held from a running state (one start only, with the second code measured from the loop's own first cycles), and the divider bench with a reset asserted while div2 runs, which shows whether div2 itself or only this deck has the trouble.
