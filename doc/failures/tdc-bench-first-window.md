# tdc bench: done high through the warm cycle (fixed on the design's branch)

The first tdc bench run on the release-gate TDC (`signoff sim`, typ, 2026-12-22, commit b0b2ff4, schematic) simulated every run and then stopped with "the window from 1.95 ns never raised the step limit".

The bench starts from an operating point with ref and div low. There the edge latches of spice/tdc.sp came up set, so the search had run at the operating point: every compare was decided and done was high. The clear runs only after ref falls, which first happened at the end of the warm cycle, so done stayed high through the whole first window, and the window's small steps (ended once done has risen) never started. Every later window starts with done held high from the cycle before, and its small steps start once ref opens the output latches and done falls.

On that design's branch (commit a36c78b) the bench drove one short ref pulse (0.2 ns, 0.5 ns wide) ahead of the warm cycle, so the clear ran as after any earlier cycle. That change is not in the tree, whose binary TDC has done tied high and keeps the whole window. The bench in the tree stops with a reason when a window's step limit rises late, as it would with a done still high from the cycle before.

The step file of that first run was written afterwards from its main-run waves with the bench's own stage-table functions, and the branch's weights came from it.
