# DCO: the ring did not start from the supply ramp

The first DCO deck ramped VCC, VDD and the bias currents together. At band 15 the ring sat at its balanced point for the whole 13 ns run, and at band 0 it took 30 ns to start from numerical noise.

Two things held it back. The tail mirror had 700 um of gate at L = 2 um, about 10 pF, which the 100 uA bias current took tens of nanoseconds to charge, so the ring had no gain while the supplies moved. The ring is also perfectly symmetric, so no supply edge pushed it off its balanced point.

We shortened the mirror and DAC devices (L = 0.5 um for the diode and the main tail, 1 um for the DAC), which brings the tail current up within a nanosecond. In spice/dco.sp node p0 carries its 20 fF start-up capacitor to VCC while the other seven nodes carry theirs to VSS. Both rails are AC ground in steady state, so every node sees the same load, but the VCC ramp pushes p0 away from the other nodes and the ring starts within about a nanosecond (dco bench, typ, schematic).

The benches bring VDD, the control lines and the bias up before VCC. The bias cell takes longer to start than a DCO run lasts, so its currents must already flow when VCC ramps.
