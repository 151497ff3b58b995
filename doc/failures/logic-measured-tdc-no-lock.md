# The logic does not lock on the present TDC's measured transfer

The logic bench runs the RTL around the first build's DCO with the decisions that the tdc bench measured on the tdc_binary schematic at typ, slow and fast (`tests/cases/tdc_transfer_*.csv`, from the runs of 2026-12-21 on the TDC sources of commit 56597d3). In the bench run of 2026-12-21 (`signoff sim signoff/pll.toml logic --corner typ`, commit 2ea92f8) lock asserted in one of twelve cold starts (fast, N = 22) and in one of three preset starts (slow). Every other run timed out twice and ended in the hold state with cal_fail, the loop closed and tracking.

The cause is the transfer near zero. The reading steps from -5 or -11 half steps below the sign compare's flip to +11 just above it at typ (28 ps across zero by the tdc bench), from -1 to +5 at slow and from -1 to +7 or +11 at fast, with flats of 7 to 13 ps. The loop settles into a limit cycle across that step, and the positive reading lies outside the lock window (8 to 10 half steps at typ and fast, 4 at slow) several times in every 64 cycles. At typ it also lies outside the acquisition's hand-over of 10 half steps, so the cold starts never reach the trim. The trim on the slow transfer reads G 11 to 16% low, because its ramps cross the same flats.

The logic's rules are those of the plan, and the cases stay in the bench as misses. The TDC under redesign, with a direction constant (TDC_OFFSET) in the decode, replaces these tables through `scripts/tdc_transfer.py`, and the cases then show whether its transfer locks.
