# DCO: a DAC step had not settled when the fast corner's holds were counted

The first run of the stepped dco bench at fast (`signoff sim`, 2026-12-21) stopped at band 14, code 255, where the frequency moved by -0.106% between the two halves of the counted window, against the bench's limit of 0.1%.

Each code hold waited 0.3 ns and two cycles before counting. At typ that covered the settling of a DAC step, but at fast the bands run near 7 GHz, so two cycles are under 0.3 ns, while the period still moved for about 0.8 ns after a step from code 0 to 255 (the tail and the feed-forward pair's bias settle in time, not in cycles). The period rang over six cycles, from 125 ps through 130.2 ps, at band 15.

Each code hold now waits 0.6 ns and two cycles.
