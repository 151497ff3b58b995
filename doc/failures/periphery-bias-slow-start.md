# bias: outputs took 128 ns to start

After a 2 ns VCC ramp with 18 NMOS diode loads, the outputs of the first bias reached 90% of their final current 128 ns after the ramp at typical. The whole-loop bench starts from the supplies, so every nanosecond of this start costs it about 1,000 time steps.

We found two causes in the transient.

- The start-up kick node was held low only by a long hv NMOS with its gate on VCC. Its gate capacitance coupled the ramp onto the node, which rose to 1.9 V, above VCC. The kick PMOS therefore stayed off until that weak device discharged the node, about 20 ns later.
- The kick then only lifted the base line of the HBT pair. The unit diode clamps that line, so the pair could not pull the gate line pg faster than about its own current, while pg carried the gates of 18 outputs of 80 um by 1 um. Even after the slew, pg settled slowly, because the conductance of one diode PMOS faced the gate capacitance of all 20.

We changed three things.

- Each output and the mirror PMOS MP1 are now one unit of 20 um by 0.45 um in four fingers, about a ninth of the gate area at half the width-to-length ratio. An AC probe at typical now sees about 0.85 pF and 1.8 kohm on pg.
- The diode PMOS on pg is two units and carries 200 uA, while the unit HBT side keeps 100 uA. This doubles the conductance that settles pg. The eight-HBT side now sees VT ln 4, so its rppd and rsil were shortened and widened in the same ratio to keep the temperature compensation.
- The start-up now pulls pg down directly with an hv NMOS. Its gate is pulled up by a rhigh resistor and released by an HBT that copies the unit diode's current, so it starts on during any ramp and is fully off once the core runs.

The results below come from the schematic, run with `benches/periphery.py --only bias` at each corner. The start times count from the end of the 2 ns ramp until every output stays within 10% or 1% of its operating point.

| corner | output (uA) | within 10% (ns) | within 1% (ns) | overshoot (%) | core (mW) |
|---|---|---|---|---|---|
| typ | 99.6 | 3.5 | 5.9 | 0.7 | 0.48 |
| slow | 106.7 | 6.5 | 9.7 | 0.3 | 0.49 |
| fast | 92.1 | 1.1 | 10.5 | 8.1 | 0.47 |

At fast the last percent is not a late start. Self-heating of the unit HBT in the kit's model moves the current by about 2% with a time constant near 5 ns, and with self-heating turned off in a copy of the netlist the 1% point came at 3.5 ns.

The outputs lose 2.4% at typical and 4.0% at slow between a 0.6 V and a 0.95 V load, so they stay in saturation over the consumers' diode range.

A stronger start-up NMOS made the slow corner start sooner but overshot by over 30% at fast, because its release lags the faster core there. HBTs of two emitters each shortened the thermal tail at fast but overshot by 45% there.

With the new start-up, the 20 ns ramp run at slow stopped with a time step too small in the unit HBT when ngspice took 1 ns steps through the release of the start-up. We cut that run to 200 ns with 0.1 ns steps, and it converges at every corner.
