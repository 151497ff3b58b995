# DCO: the series band switches floated up with VCC

The lighter ring stage joins the bottom plates of each band unit's two capacitors with one series NMOS, and each plate goes to VSS through an rhigh resistor. In the first version every plate had 100 kohm. With the DCO deck ramping VCC from 0 V, band 0 at code 128 read 2.24 GHz against 1.19 GHz for the previous stage (typ, schematic, development run). The bank had lost about three quarters of its effect.

The plates of unit 14 sat at 0.72 V about 4 ns into the run. A series switch gives the plates no common-mode path, so the VCC ramp lifts both plates with the ring nodes, and only the plate resistors bring them back. With 100 kohm on a 67 fF unit that takes 7 ns. The switch had about 0.5 V of gate drive left, and the plates followed the ring nodes instead of holding a virtual ground.

We now size each plate resistor for 2 ns against its own unit (105 kohm on unit 0 down to 30 kohm on unit 14). The resistors stay far above the reactance of their capacitors, and the 15 off units load each ring node with about 0.26 mS against the 4 mS of its load resistor. The DCO deck brings every supply up in the operating point and kicks the ring with the last 10% of VCC, which moves the plates by about 0.1 V. In the loop the plates settle within about 10 ns after the VCC ramp, well before the logic presets the band.
