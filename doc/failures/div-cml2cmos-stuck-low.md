# cml2cmos output stuck low at typical

The first cml2cmos drew its hv input pair at 2 um. In the first divider run at typical and 2.75 GHz its output stayed low for about 6 ns after reset, then toggled only now and then.

The hv devices needed nearly 1.2 V of gate drive at 150 uA, so the tail sat at 0.12 V in triode and the mirror output rested near 0.44 V, well under the first inverter's trip point. A DC sweep crossed that point only near +0.1 V of differential input, which left little margin against div2's swing and slow edges on the mirror node.

We widened the input pair to 8 um and the mirror PMOS to 4 um, which lifts the tail to 0.28 V, and strengthened the first inverter's NMOS so that its trip point sits near the mirror's rest level. A DC sweep at typical now trips the output at +35 mV of differential input, against the 0.4 V peak that div2 delivers.
