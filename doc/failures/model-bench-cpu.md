# model: the model bench took about 1000 CPU seconds a corner

The model bench measures the DCO near 2.5 GHz, the TDC near zero and the ring's noise at its corner, and runs the RTL's cold start and the sampled loop on them. On one worker at typ (`signoff sim`, 2026-12-21, schematic, 1089 CPU seconds in all) the parts took about:

| part | CPU (s) |
|---|---|
| DCO, five transients of one hold each | 160 |
| TDC sweep, 51 samples of 8 ns | 210 |
| free run of the ring before the kicks | 90 |
| kick run, 20 kicks three cycles apart | 300 |
| frozen-bias noise, ten points | 370 |
| RTL cold starts and the sampled loop | 25 |

Each DCO point ran in a transient of its own, so each paid the dco deck's start of 6 ns. The free and kick runs are built on the same deck and paid it too. Two of the ten noise points took nearly all of the noise part. Their operating point was not found from the neighbouring point's guess, so ngspice went on to gmin stepping, source stepping and a transient for the operating point. At typ one of them still failed and was left out.

We now run the four DCO points that follow the first in one call of `pheasant.dco.measure_curve`, which steps them through two transients. The DCO deck's charge-pulse start (dco-bench-cpu.md) shortens every DCO, free and kick run by 4 ns, and the free and kick runs use the KLU solver like the DCO bench. In a short run of the TDC deck KLU was no faster than the default solver, so the TDC keeps it.

The noise points' operating points and the TDC sweep are left as they were.

## Runs

| corner | old bench CPU (s) | new bench CPU (s) |
|---|---|---|
| typ | 1089 | 897 |
| fast | 849 | 611 |
| slow | not run | 699 |

All runs were `signoff sim` on one worker (2026-12-21, schematic) while other runs shared the machine.

The DCO and TDC figures stayed within 0.25% (working frequency within 0.04%, oscillator gain within 0.25%, TDC step unchanged). The kick fit's residual fell from 5.3 to 0.57 fs at typ and from 2.1 to 0.54 fs at fast, because the ring no longer creeps after its start. The part of the ring's noise that reaches the phase through the cycle mean of the impulse sensitivity fell with it, from 0.81 to 0.02 ps at typ and from 0.35 to 0.03 ps at fast. That part came from the creep that the fit's drift terms had not taken out, so the estimate is better without it. At typ the jitter estimate fell from 3.31 to 3.14 ps.

The gains that the RTL's trim leaves moved by up to 10% at some ratios (typ, N = 20: kp_low 1906 to 2101) for a change of 0.2% in the measured oscillator gain, and the bandwidths and peaking of the trimmed loops moved with them (typ, least bandwidth 4.18 to 3.90 MHz). Every row of the model is still met.

The trim is that sensitive whatever the bench measures. We ran the RTL's cold starts again on the new typ run's blocks with the oscillator gain scaled by 0.998 to 1.002, which moves the frequencies at codes 0 and 255 by at most 0.02%. The trimmed bandwidths then lay between 3.90 and 5.07 MHz, kp_low between 1716 and 2129 and the lock times between 8.77 and 9.90 us over the four ratios. A change of the model bench can therefore move these figures by 10% to 20% although its DCO points move by far less than the DCO bench's accuracy.
