# settle: the first-build logic never asserted lock

A development run of the settle bench at typ (2026-12-21, behavioural oscillator and dividers fitted at typ, the first-build TDC and logic on transistors and in d_cosim, 200 reference cycles at a 20 ps step, 1263 CPU seconds) pulled in from -201 ps within about 20 cycles. Over the last 16 cycles the largest edge error was 7.0 ps and the frequency error 57 ppm, and over the last 80 the edge error spanned 19.4 ps, with the largest tone at -33.6 dBc (10.9 MHz). The lock line never rose.

The first-build logic counted 64 cycles inside a window of 5 half steps, which at its TDC's step near 3.1 ps is plus or minus 7.8 ps. The modulator's saw and the proportional kicks took the error to 9 to 14 ps every few cycles, so the count never reached 64. This is the failing case of design-review finding L10.

The logic now converts a window of plus or minus 10 ps with the TDC step it was set or trimmed for, and the settle bench stops 16 cycles after the lock line rises. The run that covers it is the settle bench at every corner with the new TDC and logic (README).
