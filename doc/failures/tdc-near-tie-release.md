# TDC: late release after a near tie gives a wrong reading near zero (open)

A development run of half the bench's fine sweep on the new TDC (schematic, typ, 2026-12-21, 21 lags between -40 and +40 ps in a fixed random order, 5 ps time step, div 0.36 ns wide, read at capture with the done rule and the committed weights) gave readings that are not monotonic near zero.

| lag (ps) | -36 | -28 | -20 | -12 | -6 | 0 | +4 | +6 | +8 | +12 | +22 | +28 | +36 | +40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reading (half steps) | -22 | -20 | -22 | 0 | 0 | 0 | -20 | +30 | +22 | 0 | 0 | +2 | +2 | +20 |

The residue printout of the development decks shows the cause. Each coarse stage releases the later path through its select about one gate delay (a unit inverter) after the earlier edge reaches its compare. A compare that meets a tie of a few picoseconds takes longer than that to decide, so the later edge has already passed the select and is released only in part. The sign step was 252 ps at lags of 30 ps and more, 241 ps at 6 ps and 202 to 206 ps at 2 ps. The stages after it measure the real residue, but the decoder adds the full weight of the sign step, so the reading near zero is off by up to 18 half steps. The vernier stages, whose pipes are eight unit inverters long, show the smaller fault of the note on vernier steps that depend on the stage before.

The fix is a pipe in every coarse stage that outlasts the compare for ties down to well under a picosecond (about 200 ps of unit inverters at typ). That adds some 0.7 ns to a path that already resolves 2.8 ns after the later edge at typ, and the latches close at the falling edge of ref, 4 ns after the rising one, so the stage delays must shrink first (shorter vernier pipes once their release is early enough, or a faster compare). This has not been tried.
