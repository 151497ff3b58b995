# DCO: band units read slow before their holds settled

A deck that ramped VDD after VCC started the ring well, but the band bank came up with it. The drain of each switched-off unit is held at about 0.9 V by a weak PMOS from the pull_up node, and that node and the drains took longer than the run to charge. The off drains sat near 0 V with their larger junction capacitance, and at one corner they swung 66 mV below VSS. Band 15 at code 0 read 3.98 GHz (typ, schematic) against 4.24 GHz once the holds had settled.

The holds must stay weak, because their resistance sits in series with the off unit and a strong hold would make it a lossy capacitor.

We now bring VDD and the control lines up in the operating point and kick the ring from the VCC ramp instead (dco-startup.md), so every run starts with the holds in their steady state.

The bank that followed (dco-bank-plates.md) joins each unit's plates with one series switch and holds them at VSS through rhigh resistors, so it has no hold devices.
