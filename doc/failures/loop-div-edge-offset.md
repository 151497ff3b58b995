# loop: the slow div edge gave the TDC a static offset

In a development run of the loop bench at typ (schematic, VDD decoupling of loop-supply-ringing.md, preset from the loop deck held open) the loop pulled in from -217 ps and then sat near -16 ps, wandering between -31 and -5 ps over the last 16 cycles, so the largest edge error was 30.9 ps against 20 ps although the frequency error (24.9 ppm) was met. The TDC bench, which feeds both inputs through 100 ohm with equal 50 ps edges, puts the sign change near 0 ps.

In the loop, ref comes from refbuf and rose from 0.45 to 0.75 V in 11 ps, while div came from the counter's single output inverter (2/1 um, driven straight from a TSPC flop) and took 36 ps over the same span: it crossed 0.3 V 33 ps before its half-VDD point, against 11 ps for ref. The sign compare and the first pipe inverters switch away from half VDD, so they saw div earlier than the half-VDD crossing at which the bench (and the row) measures the error, and the loop settled where the TDC saw zero.

The counter now drives div through three inverters (0.8/0.4, 2.4/1.2 and 6/3 um) so that div's edge is about as fast as ref's. The fixed delay this adds inside the loop does not matter, since the loop aligns div to ref; it moves the divider's first edge after a restart by the same amount.
