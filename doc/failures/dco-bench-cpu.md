# DCO: the dco bench took about 55 CPU minutes a corner

The first dco bench ran 51 transients a corner, one for each band and code, each from its own operating point and start-up. A third of every run was start-up and settling.

The bench now steps the band and DAC lines with real edges inside a few transients (`pheasant.dco.measure_curve`). Neighbouring bands share a transient, so its time step, set for the fastest hold, gives every counted cycle at least 50 steps without wasting many on the slowest. Each hold settles first and then counts its cycles, and the bench fails a hold whose frequency moves between the two halves of its counted window by more than 0.1% over three cycles.

The holds settle quickly once the DAC lines are complementary. In a development run at typ a DAC step settled within two cycles and a band step within about four, and at fast a DAC step took about 0.8 ns (dco-fast-settle.md).

A run's CPU is spent in device evaluation. In a development run at band 15 the loads (eight phase buffers with their lanes) took a third of it and the KLU solver saved 15%, so the deck uses KLU and keeps every load. Each time point takes about four Newton iterations whatever the tolerances, so the time points set the CPU.

## Start-up creep

The first stepped bench kicked the ring with the last 10% of VCC. After that kick the period crept by about 1% over 6 ns, with a time constant near 2 ns, while the ring's bias and the HBTs' self-heating followed the supply step, so the first hold of every transient started counting 6 ns after the kick. At fast that wait was about 30% of the time points. The creep had not ended by then. At fast, -40 C, the first hold of each transient was still moving by 0.005% a cycle, and an exponential fitted to the periods of its own run puts the settled frequency 0.04% to 0.08% lower than the bench read (run of 2026-12-21 below, bands 1, 4, 7, 10 and 13 at code 255).

The deck now brings VCC up in the operating point with everything else and starts the ring with a 50 fC charge pulse into p0 and out of p4. The supplies and the bias do not move, so the creep is left to the small change of dissipation between the balanced point and the oscillation. In development runs the period was within 0.01% of its settled value 2.3 ns after the pulse at typ, band 0, and within 0.02% after 2 ns at fast, band 15. The first hold of a transient now starts counting 2 ns and two cycles after the pulse.

## Holds and transients

With a short start a transient no longer has to carry many holds, so a transient now spans at most 10% of estimated frequency instead of 25%. The time step then suits each hold more closely. Each hold counts four cycles instead of six. Its halves are two cycles apart instead of three, so the drift limit is 0.067%, the same 0.1% over three cycles. In the fast run before the change, four counted cycles read within 0.015% of six on every hold.

## Runs

Each corner was run with `signoff sim` on one worker (2026-12-21, schematic), old and new bench on the same machine while other runs shared it:

| corner | bench | transients | time points | CPU (s) |
|---|---|---|---|---|
| typ | six counted cycles, 6 ns start | 6 | 30,892 | 923 |
| typ | four counted cycles, charge-pulse start | 10 | 22,623 | 687 |
| slow | six counted cycles, 6 ns start | 6 | 27,348 | 678 |
| slow | four counted cycles, charge-pulse start | 10 | 20,349 | 622 |
| fast | six counted cycles, 6 ns start | 7 | 36,842 | 1314 |
| fast | four counted cycles, charge-pulse start | 10 | 28,177 | 1089 |

Every hold read within 0.05% of the old bench except the five that opened a transient of the old bench (bands 1, 4, 7, 10 and 13 at code 255), which read 0.07% to 0.14% lower at every corner. The old readings of those five were still moving with the creep. An exponential fitted to the periods of each one's own old run puts its settled frequency 0.03% to 0.08% below what the old bench read. The new time steps give those holds 51 to 61 steps a cycle instead of 60 to 67, which lowers a reading by about 0.035% with trapezoidal integration, as the holds whose step changed the other way show. Through those five holds the largest band step fell by 0.03 to 0.04 of a percentage point and the fine ratio rose by 0.012 to 0.013. The CPU per time point moved by up to a quarter between runs with the load of the machine, so the time points are the better measure of the change. The start-up time that the bench prints is that of the charge pulse now, 0.77 ns at typ against 1.28 ns after the VCC step.

The bench is still at about three quarters of its old time points, short of the third we aimed at. What is left is the DCO's own settling after each step (about 1 ns of the 2 ns a hold takes at fast, band 15) and the four counted cycles at 50 or more steps each, over 35 holds.
