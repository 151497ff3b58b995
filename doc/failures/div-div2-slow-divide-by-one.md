# div2 followed the clock at the slow corner

At the slow corner (ss, 125 C) the first div2 passed the clock through at 2.0 GHz instead of halving it, and failed at 4.0 GHz as well. Its tails were 3 um wide against a 1 um replica, so they sat well above threshold. divbuf gives about 0.34 V of swing on each side, a little less at the tail gates after the coupling caps. At that bias such a swing cannot turn a tail off, so we take it that neither latch ever fully held.

We made the tails 8 um against a 4 um replica, so they are biased close to threshold and the same swing turns them nearly off and on. The load resistors went from 460 to 640 ohm, which raises the swing at slow to about 0.4 V. div2 then divides correctly from 2.0 to 2.75 GHz at slow and at the slow, -40 C crossing, and to 4.0 GHz at typical, slow and fast.

An earlier fault of the same cell showed at typical. The tail gates were biased through 20 kohm with 200 fF coupling caps, a 4 ns time constant, and the divider miscounted for about 5 ns after the operating point. We cut them to 5 kohm and 100 fF.
