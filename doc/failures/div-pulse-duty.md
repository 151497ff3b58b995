# Divider: div's width followed cml2cmos's duty

div was one low phase of the counter clock, and the counter clock came from a single-ended converter in cml2cmos. Its mirror output x rises and falls with different slopes, and the inverter after it trips away from the middle of x's swing, so the output's high and low phases differ by the difference of the two delays. That difference is nearly fixed in time, so it takes a larger share of a shorter period. At fast and 4.0 GHz the low phase was 0.31 of the counter clock, under the 0.35 of the row divider_pulse (divider bench, clean-clone run of f45d97f, 2026-12-22, schematic).

cml2cmos now holds two equal converters, one on each polarity of div2's output, and a latch q between them. The rising edge of xp sets q and the rising edge of xn clears it. Both edges of q therefore come from the same kind of edge of two equal circuits, half a period apart, and the slopes of x no longer set the duty. The counter is unchanged in this respect: div is the clock's low phase in the state q0 = 1, q1 = 0, so its width is now close to one input period.

The latch must never be set and cleared at once. The first inverter after each x trips near the middle of x's swing, which at slow and 2.75 GHz spans only 0.21 to 0.96 V. A low-trip and a high-trip inverter on the set path, and a low-trip inverter on the clear path, then make each window shorter than half a period on full-swing signals. The set path has one inverter more than the clear path, which moves the duty by one inverter delay, a few hundredths of the counter clock.

The divider bench (`signoff sim`, schematic, 2026-12-22, commit 1b5b420 and, with the same schematics, 5485c1c) gave these widths. Each is the same to within 0.001 ns over every ratio and release, except at slow and 2.75 GHz, where the range is given.

| corner | input | div width | share of the counter clock |
|---|---|---|---|
| typ | 2.0 GHz | 0.532 ns | 0.532 |
| typ | 2.75 GHz | 0.397 ns | 0.546 |
| slow | 2.0 GHz | 0.546 ns | 0.546 |
| slow | 2.75 GHz | 0.391 to 0.404 ns | 0.538 to 0.556 |
| fast | 2.0 GHz | 0.516 ns | 0.516 |
| fast | 2.75 GHz | 0.380 ns | 0.523 |
| fast | 4.0 GHz | 0.266 ns | 0.533 |

The first div edge after a release now comes about 0.6 ns later than before, through the latch and the pass gates (typ, 2.0 GHz: 6.834 ns for M = 8 and 9, 8.834 ns for M = 10 and 11, against 6.20 and 8.20 ns), and it still depends on m1 alone.

No pulse lies outside 0.35 to 0.65 of the counter clock at any corner, so divider_pulse is met. The TDC takes div as an edge, so the wider pulse only has to clear its re-arm, which the tdc bench checks with its own div widths.
