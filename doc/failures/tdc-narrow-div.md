# TDC: the counter's half-clock div pulse is lost at slow

The counter drives div as a pulse one half-clock wide, 0.30 to 0.48 ns over the corners. At slow the binary TDC's first stage does not pass it. Its delay branch starts with a long inverter (L 0.9 um), and a 0.376 ns pulse dies there, so node d1 never rises and every later compare sees ref first. The search then reads 0111 1111 on q8 to q1 whatever the lag. In the settle bench at slow (signoff sim, 2026-12-21, behavioural oscillator, TDC on transistors) the loop never corrected its start error of -116 ps, and the logic's lock line rose on a reading inside its window. The cycles bench at slow showed the same open loop. The tdc bench had driven div with a 1.2 ns pulse and could not see it, so its div pulse is now 0.3 ns, the counter's narrowest (fast, 2.75 GHz).

We tried widening div in spice/tdc.sp by an OR with its own delayed copy (kit delay cells), with ref through an equal OR gate. tdc bench runs at slow (signoff sim, schematic, 2026-12-21, fitted weights, 0.3 ns div at the pins):

| widening | div inside the TDC at slow | result at slow |
|---|---|---|
| none | 0.30 ns | search reads 0111 1111 for every lead (development deck) |
| one dlygate4sd3 | about 0.82 ns | reads, but a flat of 40.5 ps and a step of 37.1 ps across zero |
| one dlygate4sd3 on both inputs | about 0.82 ns, ref 4.5 ns | the same flat and step |
| dlygate4sd3 and dlygate4sd1 | about 1.1 ns | positive range 12 ps, 12 reversals |
| two dlygate4sd3, on div or on both | about 1.35 ns | the magnitude compares never change, bench stops |

A direct 1.2 ns pulse from the bench's source gave a flat of 13 ps and a step of 5.2 ps at slow, so the result does not follow the width alone. We take it that the falling edge of div, running down the delay line, meets the later stages while a near tie is still resolving, and that a wider pulse moves the meeting point rather than removing it. At typ and fast every variant read as before within a few picoseconds.

The TDC must take div as an edge, not a level: its inputs should set a latch that holds until the search is done and is cleared before the next edge. spice/tdc.sp now does so with two kit latches and a common clear after ref falls, and the widening is gone (tdc-edge-inputs.md). With the widening the settle bench at slow (signoff run, 2026-12-21) had held the last 16 cycles within 12.2 ps and 5.2 ppm from -120.8 ps, where before the loop never corrected, but the dead zone around zero stopped the model bench at slow and gave the settle bench's limit cycle of 49.9 ps at fast.
