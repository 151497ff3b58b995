# Counter: the first edge after a restart moved with the state before the reset

The first three prescaler cycles after a release take their mode from m1 alone, and div comes in the fourth state, so M = 10 and M = 11 must give their first div edge on the same input cycle, as must M = 8 and M = 9. In the divider bench (signoff sim, 2026-12-21, schematic) that held at slow, but at typ and fast one ratio of the pair came one counter clock (two input cycles) late:

| corner | input | M = 10 | M = 11 |
|---|---|---|---|
| typ | 2.0 GHz | 8.196 ns | 9.196 ns |
| typ | 2.75 GHz | 7.201 ns | 6.473 ns |
| fast | 2.0 GHz | 8.093 ns | 9.093 ns |
| fast | 2.75 GHz | 7.101 ns | 6.373 ns |

The late one was always a ratio entered from reset after another ratio with m1 high. The bench then compared only releases of the same ratio at two phases, so it counted no miscount.

rst cleared q0, q1 and b_b but not the prescaler output a, which holds its value through a keeper while the clock is held low. With a left high, bx cannot precharge in reset, so the b flop starts from whatever the last cycle left and the first prescaler cycle can take three clocks. Which value a holds depends on where in the count the reset came.

An NMOS now clears a in reset (0.3 um, against the keeper only, since the clock is low). The bench counts a miscount when any two releases with the same m1 give first edges more than an input cycle apart, whatever the ratio before them.

After the fix M = 10 and M = 11 gave their first edges within 0.002 ns of each other at every corner and frequency (typ 8.196 and 6.473 ns, slow 8.383 and 6.295 ns, fast 8.093 and 6.373 ns at 2.0 and 2.75 GHz), and the bench counted no miscount (signoff sim, 2026-12-21).
