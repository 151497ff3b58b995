# A cold start on the narrowest fine range ends outside codes 64 to 192

The band search keeps, of the two bands that bracket the target, the one whose code lies nearer mid-code, and the logic bench asks every cold start to end between codes 64 and 192. On the redesign target with the least fine range (target_narrow: 9% band step, 0.05% a code, 13.4% fine range) the cold start at N = 16 ended at code 198 of band 5 in the bench run of 2026-12-21 (`signoff sim signoff/pll.toml logic --corner typ`, commit 2ea92f8).

This is the band plan, not the choice. A target midway between two bands' mid-code frequencies lies 4.5% from both, which is about 90 codes at 0.05% a code, so no band holds it within 64 codes of mid-code. Codes within 64 to 192 for every target need a fine range of about twice the band step at that gain, or a smaller band step. The case stays in as a miss.
