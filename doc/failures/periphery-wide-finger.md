# phase_buffer: rise time did not follow PMOS width

With a 30 um single-finger PMOS in the output inverter, the rise time at s4 stayed near 100 ps while the fall was 62 ps, and widening the PMOS to 48 um changed nothing.

A bare inverter driving lane_load shows the same. With 36 um in one finger it rises in 92 ps, and with the same width in 12 fingers it rises in 49 ps. We did not trace which part of the kit's model causes it.

Every wide MOS in refbuf and phase_buffer is now split into fingers of about 3 um (ng set from the width). The s4 edges at typical are now 64 ps rising and 62 ps falling (schematic, `benches/periphery.py --corner typ`).
