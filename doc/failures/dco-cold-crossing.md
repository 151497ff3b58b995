# DCO: fine range short of 1.35 band steps at slow process and -40 C

The dco bench at slow process, -40 C, VDD 1.14 V and VCC 1.425 V (`signoff sim`, 2026-12-21, outside CI) read a least fine range of 11.5% at band 0 against a largest band step of 9.10%, a ratio of 1.26 against the own row's 1.35. The same design gives 1.45 at slow and 125 C and 1.99 at typ. The run also stopped on the bench's settling check, because the start-up creep lasts longer when cold (doc/dco_crossings.md).

The fine range falls at this crossing although the DAC's main-side switches now take complementary lines (dco-dac-steering.md). Fine range moves with temperature in opposite directions at the two process corners (fast: 24.4% at -40 C, 20.5% at 125 C; slow: 11.5% at -40 C, 13.3% at 125 C), so the loss is not a plain temperature effect. We have not traced it. Two causes remain open: the DAC's current sources (L = 1.54 um) and the diode and main tail that set their current (L = 0.5 um) have different lengths, so the DAC's share of the tail current moves with threshold voltage, and the tail sits lowest at this crossing, near 0.27 V.

Not yet tried:

- DAC sources, diode and main tail at one length, so the DAC's share of the tail is set by geometry alone.
- A longer wait before the first hold of each transient when cold, about 10 ns, so the bench completes there.

The case stays listed in `signoff/pending` until a run at this crossing meets 1.35.
