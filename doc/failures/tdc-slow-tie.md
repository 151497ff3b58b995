# TDC: compare too slow on a near tie

With the first light sizes of the compare (inputs 1.0 um, latch 0.6 um), a schematic dev run at typ with e = -8 ps left both sense nodes near 0.6 V for about 200 ps before one side won. The direct edge of the later path reached its select in that time, so the select released it part way and the sign step came out at 145 ps instead of about 250 ps. The code was 101 where 123 was due.

The sense nodes carry the code output, the hold gate of a select and the reset drains, and the regeneration time constant was near 55 ps. We widened the inputs to 2.0 um and the latch to 1.5 um, and halved the hold gate of the select. The same case then resolved in about 100 ps.

A tie within a few picoseconds still takes longer than the 100 to 150 ps of pipe in a coarse stage, so the released step is partial there. The sign stage has a longer pipe (L = 0.9 um) for that reason.
