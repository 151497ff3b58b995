# TDC: vernier steps that depend on the stage before (open)

Each vernier stage drives its node through a unit inverter loaded by a MOS capacitor behind an NMOS switch, and the compare of the stage before opens the switch of the later path. Development runs at typ (schematic, 2026-12-21, errors of 0, +-2, +-6, +-12, +-30, +-100 and +-250 ps) printed the residue at every stage, so each stage's step could be read for the path it released.

| vernier pipe | load areas, stages 5 to 8 (um2) | step 5 | step 6 | step 7 | step 8 |
|---|---|---|---|---|---|
| 2 unit inverters | 0.50, 0.26, 0.15, 0.10 | 14 to 16 | 0.5 to 25 | 0.6 to 11 | 2.6 to 12.6 |
| 4 unit inverters | 0.65, 0.36, 0.20, 0.13 | 15 to 17 | 0.8 to 30 | 1 to 23 | 5.4 to 15 |
| 8 unit inverters | 0.24, 0.13, 0.075, 0.05 | 12.7 to 13.9 | 5.9 to 16.9 | 6.2 to 12.8 | 5.3 to 10.5 |

With short pipes the compare before often opened the switch after the edge had reached the loaded node, so the step was set by the release time and not by the load. Eight unit inverters brought the steps close to their loads. One dependence remains. A stage's step is about 9 ps larger when it releases the same path as the stage before (step 6 is 6 to 7 ps after a change of path and 15 to 17 ps after the same path), which gives codes that depend on the decisions before them near every transition of the vernier.

The eight-inverter pipe adds about 0.5 ns to the resolve time (2.5 ns after the later edge at typ against 2.0 ns), which leaves little margin for the 3 ns allowed at slow.
