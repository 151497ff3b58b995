# DCO: band steps from 10.8% at the bottom to 7% at the top

The first band bank grew each unit's MIM area by 9.5% and sized unit 0 at 9.4% of an estimated 197 fF node load. A development run of `pheasant.dco.measure_curve` at typ (schematic, 2026-12-21, before the changes below) read these steps at code 128:

| step | frequencies (GHz) | step |
|---|---|---|
| band 0 to 1 | 1.2311 to 1.3636 | 10.8% |
| band 14 to 15 | 4.5839 to 4.9054 | 7.0% |

The fine range was 27.5% at band 0 and 23.9% at band 15, and the top band reached 5.52 GHz at code 255.

The period does not grow in step with the switched capacitance. A large unit slows the ring by more than its share of the node capacitance, and a small unit at the top band by less, because the series switch's resistance takes a larger share of the unit's reactance at high frequency. A unit sized as a share of the capacitance therefore gives uneven frequency steps.

We now size the units on the measured period. Unit 0 is 16 um2 and each unit grows by 6.6% in area (`scripts/make_ring_stage.py`, which writes the schematic). The fixed MIM load was removed, because the ring nodes now carry 20 fF of estimated wire each, which sets the top band where the fixed capacitor did. The switch widths and plate resistors keep their rule (same Ron x C in every unit, 2 ns on each plate).

The dco bench at typ (`signoff sim`, 2026-12-21) then read band steps of 8.07% to 8.94% between band centres, as a share of their mean, and a least fine range of 17.1%. At slow the steps grew to 9.27%, because the kit's MIM capacitance moves with the cap corner while the devices' own capacitance does not, and the least fine range fell to 12.9% (band 0). The least fine range was then only 1.39 times the largest step.

We shrank every unit by 2% in area and raised the DAC's current by 4%. At slow the bench then read steps of 8.20% to 9.16% and a least fine range of 13.3%, 1.45 times the largest step (`signoff sim`, slow, 2026-12-21).
