# div2: time step stall after a release at fast

In the divider bench at the fast corner and 2.75 GHz (signoff sim, 2026-12-21, schematic), ngspice stopped with "timestep too small" on div2's slave HBT (xqs2) at 42.7 ns, about 0.9 ns after the release of the third ratio. No figure came out of that corner. The run before it, with two div periods per release instead of one and so with other release times, went through.

The same deck with Gear integration (maxord 2) ran past the stall in about the same CPU time. The bench now repeats a run that stalls this way once with Gear integration and writes the method beside each frequency in its log. Every other run stays on trapezoidal integration, whose figures the rest of the project uses.

The cause in the circuit is not settled. The reset pulls div2's outputs low through 12 um hv NMOS while the slave HBTs still carry their tail current, so they sit in saturation until the release. The bias cell showed the same kind of stall with an HBT in deep saturation (bias start-up note), which suggests that the reset should cut the tail current instead.
