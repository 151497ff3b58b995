# bias: current rose 50% at the slow corner

The first bias core added a VBE/R shunt across the unit HBT, meant to mix a falling current into the PTAT loop. At the slow corner the output went from 104 uA (typ) to 156 uA, and the fast corner fell to 21 uA with the start-up path still on.

The shunt takes its current from the unit side of the loop, so when VBE falls with temperature the unit HBT gets a larger share and the loop raises the PTAT current further. It adds to the slope instead of cancelling it.

We removed the shunt. The emitter resistor of the eight-HBT side is now rppd with an rsil section in series, and the rsil's positive temperature coefficient cancels most of the PTAT slope of VT ln 8. The spread over the three corners fell to +8% and -7% (schematic, `benches/periphery.py --corner all`).
