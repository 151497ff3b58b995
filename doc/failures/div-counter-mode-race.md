# Prescaler counted one extra divide by three

The lighter counter is a 2/3 prescaler (flops a and b) followed by a two-flop counter of a cycles. The b flop samples a and the mode term, and its input stage has no pull-up for a low mode. Its node bx is charged while a is low and may only fall while a is high. In the first typical run at 2.5 GHz, M = 9 divided by 10 and M = 10 by 11, while M = 8 was exact.

There were two causes. With the a device at the top of the stack, bx shared its charge with the discharged nodes of the mode branches and fell to about 0.6 V in cycles that should have divided by two. With that mended, the counter still advanced on the rising edge of a, so for a moment after each edge the mode stack saw the old counter state while a was already high. A false mode was enough to discharge bx, and nothing charged it again before the sampling edge.

We put the a device at the bottom of the stack and the static m1 and m0 devices at the top, so a branch that is off never joins bx to a low node. We clock the counter from ax, the a flop's input node, which rises half a clock before a does. The counter state is then settled for the whole time a is high. All four ratios are exact at typical, slow and fast.
