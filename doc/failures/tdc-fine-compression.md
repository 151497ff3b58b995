# TDC: few codes and a gap within 40 ps of zero (open)

In the typ run of bench tdc (schematic) the coarse transfer follows a line of about 3.3 ps a code, but from -40 to +40 ps the code only moves from 121 to 138, with a jump from 126 to 130 where the sign changes. The fine sweep counts 18 code reversals, and the slow run counts 24.

Two causes show in per-stage timing runs of an earlier sizing. The vernier steps depend on the edge shape at their node and on the gate load of the next pipe inverter, and came out at 40 to 75 ps for the nominal 32 ps stage. A stage whose step exceeds the sum of the finer steps plus one leaves a flat region. The release of the later path also comes 150 to 220 ps after the earlier edge when the residual is a few picoseconds, which is close to the pipe delay of a vernier stage, so a later edge that arrives first is partly loaded or waits for the release and loses its timing.

No fix is in place yet. The next steps are to size the vernier loads against a bench that measures each step alone, and to give every stage a pipe that exceeds the release time of a 1 ps tie at the slow corner.
