# TDC: both paths released near a tie

The first select gates took their hold inputs straight from the sense nodes of the compare. With the two edges a few picoseconds apart, both sense nodes fall together before the latch regenerates, so both holds dropped for a moment and both later and earlier paths took their direct branch. At e = +10 ps the stage after the sign compare lost about 30 ps of its 128 ps step, which gave codes far from the ideal line near zero.

We added a filter transistor on each side (MFA, MFB in tdc_arbiter). Its gate is its own sense node and its source the other one, so a hold falls only once the two sense nodes differ by more than a threshold voltage. A weak long PMOS pulls the hold back up after the compare resets. In a bench of one compare at typ with 50 ps input edges, the hold falls about 110 ps after the earlier edge for a clean decision and about 200 ps after it for a 1 ps tie.

The lighter compare drops these filter transistors and takes each hold straight from a sense node again. Every pipe is now longer than the dip, so the common-mode fall is over before a direct edge reaches its select.
