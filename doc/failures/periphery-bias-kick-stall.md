# bias: the start-up release transistor stalled the solver at fast

The start-up kick was released by an npn13G2 whose base sat on the core's diode node qa. Once the core ran, that HBT pulled the kick node to about 14 mV against its 77 kohm pull-up, deep in saturation. In the dco bench at the fast corner (-40 C) ngspice stopped with "timestep too small" on that HBT 6 ns into the run, so no fast figure came out.

We replaced it with an sg13_hv_nmos on the same nodes. A 4.5 um device held the kick only partly low at slow and 125 C, where qa is lowest, and the half-on start-up device raised the outputs to 123 uA (+23%). At 20 um the outputs are 99.8, 107.4 and 92.1 uA at typ, slow and fast, and each corner reaches 90% within 6.4 ns of the end of a 2 ns VCC ramp (`benches/periphery.py --corner all --only bias`, schematic).
