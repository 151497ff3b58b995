# High gear peaked with the first-build TDC

The high gear is scaled from the counted oscillator gain before the trim has measured the TDC, so it assumes the 4 ps target step. The first-build TDC at fast has a 1.9 ps step, which doubles the loop gain. With the high gear at alpha 0.18 the logic bench (Icarus, 2026-12-21) gave 7.0 to 8.0 dB of high-gear peaking in all four cold starts with the first-build fast blocks, against 3 dB.

We lowered the high gear to alpha 0.11 with beta alpha/32. Its peaking now stays under 3 dB for a loop gain from 0.45 to 2.5 times its estimate, which covers TDC steps from 1.9 to 6 ps with 10% of counting error. The four cases then gave 1.6 to 1.9 dB. The integral pull-in keeps its time constant of 32 cycles, and the cold-start lock times rose by up to 0.5 us, to 9.7 us at most.
