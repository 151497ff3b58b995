# TDC: sign compare reset loaded the r path only

The sign compare takes its reset gates from the r path (r1 and an inverted node a few stages on). The two 0.4 um gates on each of these nodes slowed the r path and not the d path. In a schematic dev run at typ the sign step was 205 ps when r was released and 222 ps when d was, and the third coarse step 25 ps against 55 ps.

We put a 0.8 um PMOS gate on the matching d nodes (MD1, MD3) as a dummy load.
