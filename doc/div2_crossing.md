# div2 at the slow and cold crossing

The tightest headroom for div2 is slow process, VCC = 1.425 V and -40 C, where VBE is near 1.0 V. The sign-off corners put slow at 125 C, so we ran the div2 bench once more at that crossing, outside CI:

    signoff sim signoff/pll.toml div2 --corner slow --at temp=-40

The run was made on 2026-12-20 from the schematics (ss MOS, wcs HBT, resistor and capacitor models, VDD 1.14 V, VCC 1.425 V). The deck drives divbuf from a ring-level source through the ring's own rsil load, with div2 loaded by cml2cmos. Each frequency releases rst three times, at 0.3, 0.8 and again 0.3 of an input period after a source edge.

| input | divides by two | restart, input cycles (three releases) | div2 power |
|---|---|---|---|
| 2.0 GHz | yes | 0.887, 1.370, 0.890 | 1.15 mW |
| 2.75 GHz | yes | 1.202, 1.579, 1.173 | 1.13 mW |
| 4.0 GHz | yes | 2.565, 2.172, 2.573 | 1.09 mW |

The bench printed `fail_count = 0` and `f_max_ok_ghz = 4`. The two releases at the same phase restart within 0.03 cycles of each other, and every first edge lands on the same clock phase. Only 2.0 to 2.75 GHz must divide away from the fast corner, so 4.0 GHz here is margin.

A development deck of the whole divider at the same crossing (bias, divbuf and spice/divider.sp, M = 8, 2.75 GHz, schematic) divided by exactly 16 after the first period. The first div edge came 2.58 input cycles (939 ps) after rst fell, with the release at 0.3 of a period. That edge was 0.24 cycles late against the steady edges, so the first period was short of 16 by as much. In the bench the same release phase delayed the first converter edge by 0.10 to 0.13 cycles while a release at 0.8 delayed it by 0.005, so we take it that rst fell close to the clock edge that decides the first output edge.

div2 works at this crossing from 2.0 to 4.0 GHz, so nothing needed mending there.

These runs loaded cml2cmos with one small inverter in place of the counter. The div2 bench now loads it with the counter itself, and the crossing has not been run again with that load. The divider bench, which runs the whole chain into the TDC, has not been run at this crossing either.
