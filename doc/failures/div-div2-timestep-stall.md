# div2 and divbuf: time step stalls after a release at fast

In the divider bench at the fast corner (signoff sim, 2026-12-21, schematic) ngspice stopped with "timestep too small" on an HBT shortly after a release of the dividers, so no fast figure came out:

- at 2.75 GHz, on div2's slave HBT xqs2 at 42.7 ns, about 0.9 ns after the release of the third ratio;
- at 2.0 GHz, once wire estimates had been added to div2's emitter and reset nets, on divbuf's HBT xqa[3] at 38.6 ns (trapezoidal integration) and again at 42.6 ns with Gear integration.

An earlier fast run with two div periods per release, and so with other release times, went through. The stalls move with small changes of the deck, so we take them for solver trouble in the VBIC models rather than a fault in the circuit.

The 2.0 GHz deck ran through the stall with trapezoidal integration once a 1 Gohm shunt on every node (rshunt) and 50 iterations per time point (itl4) were set, so the bench now sets both on every run. The shunt draws about 1 nA a node. A run that still stalls is repeated once with Gear integration and says so beside its frequency in the bench log.

The reset pulls div2's outputs low through 12 um hv NMOS while the slave HBTs still carry their tail current, so they sit in saturation until the release. The bias cell stalled the same way with an HBT in deep saturation (bias start-up note), so a reset that cuts the tail current instead is worth trying.
