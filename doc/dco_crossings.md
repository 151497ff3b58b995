# DCO at the crossings of process and temperature

The dco bench was run once at each crossing that the specification's ranges allow, outside CI, with `signoff sim signoff/pll.toml dco` on 2026-12-21 (schematic, with estimated wire loads, one worker each). Both runs use the design of the CI corners below, with DAC holds of 0.6 ns and two cycles.

| figure | slow, -40 C, VDD 1.14 V, VCC 1.425 V | fast, 125 C, VDD 1.14 V, VCC 1.425 V | limit |
|---|---|---|---|
| lowest output frequency | 1.077 GHz | 1.138 GHz | at most 2.0 GHz |
| highest output frequency | 4.491 GHz | 5.136 GHz | at least 2.75 GHz |
| least overlap of adjacent bands | 31.8% | 60.1% | at least 10% |
| least fine range of a band | 11.5% (band 0) | 20.5% | |
| largest band step | 9.10% | 9.13% | |
| least fine range over the largest band step | 1.26, not met | 2.24 | at least 1.35 (own row) |
| gain near 2.5 GHz, mid-code | 0.058% a code (band 8) | 0.089% a code (band 7) | 0.08% at typ only |
| DCO power, gain band at code 128 | 6.4 mW | 12.2 mW | |
| CPU of the ngspice runs | not printed (bench stopped) | 1068 s | |

The fast and hot crossing met every row.

The slow and cold run did not finish. The bench stopped on its settling check at band 1, code 255, where the frequency moved by -0.112% within the counted window (limit 0.1%). That hold, and the others that moved by more than 0.1% (band 4, 7, 10 and 15 at code 255), are the first holds of their transients. When cold, the period still creeps by about 0.1% between 6 and 11 ns after the start-up kick (752.6 ps to 759.0 ps at band 1), so the 6 ns that the bench waits before the first hold is too short there. The figures in the table come from the same waveforms read again with the settling check lifted, so the first holds carry up to about 0.15% of error, which moves the fine ratio by about 0.02.

At this crossing the least fine range is 11.5% against 13.3% at slow and 125 C. The first build lost a third of its range at the same crossing (15.4% against 22.4%, from the design review of the first transistor loop). The complementary DAC lines removed most of that loss, but not enough: the fine ratio of 1.26 misses the own row of 1.35. This case is listed in `signoff/pending` (doc/failures/dco-cold-crossing.md).
