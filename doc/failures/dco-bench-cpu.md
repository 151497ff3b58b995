# DCO: the dco bench took about 55 CPU minutes a corner

The first dco bench ran 51 transients a corner, one for each band and code, each from its own operating point and start-up. A third of every run was start-up and settling.

The bench now steps the band and DAC lines with real edges inside a few transients (`pheasant.dco.measure_curve`). Neighbouring bands share a transient, so its time step, set for the fastest hold, gives every counted cycle at least 50 steps without wasting many on the slowest. Each hold settles first and then counts 6 cycles, and the bench fails a hold whose frequency moves by more than 0.1% between the two halves of its counted window.

The holds settle quickly once the DAC lines are complementary. In a development run at typ a DAC step settled within two cycles and a band step within about four, and at fast a DAC step took about 0.8 ns (dco-fast-settle.md). The first hold of a transient is the exception: the period creeps by about 1% over 6 ns after the start-up kick, with a time constant near 2.5 ns, while the bias and the HBTs' self-heating (about 5 ns thermal time constant in the kit's npn13G2 model) settle. The first hold therefore starts counting 6 ns after the kick.

A run's CPU is spent in device evaluation. In a development run at band 15 the loads (eight phase buffers with their lanes) took a third of it and the KLU solver saved 15%, so the deck uses KLU and keeps every load.

The stepped bench still misses our aim of 12 CPU minutes a corner. On 2026-12-21, on a machine shared with other runs, it took:

| run | transients | time points | CPU (s) |
|---|---|---|---|
| typ | 6 | 30,200 | 1562 |
| slow | 6 | about 27,000 | 1344 |
| fast | 7 | 39,400 | 2434 |
| fast, 125 C, low supplies (one worker) | 7 | | 1068 |

The old bench needed about 79,000 time points a corner at typ, so the stepping saves about 60% of the points. The CPU per time point rose from 26 ms in a lone development run to 62 ms in the fast run while the machine was loaded, so the CPU figures move with the load. At fast the 6 ns start of each transient is about 30% of the points, and each fast hold waits 0.6 ns, several cycles at 7 GHz. Fewer, wider transients or a shorter start are the next places to save.
