# DCO: fine range short of 1.35 band steps at slow process and -40 C

The dco bench at slow process, -40 C, VDD 1.14 V and VCC 1.425 V (`signoff sim`, 2026-12-21, outside CI) read a least fine range of 11.5% at band 0 against a largest band step of 9.10%, a ratio of 1.26 against the own row's 1.35. The same design gives 1.45 at slow and 125 C and 1.99 at typ. The run also stopped on the bench's settling check, because the start-up creep lasts longer when cold (doc/dco_crossings.md).

The fine range falls at this crossing although the DAC's main-side switches now take complementary lines (dco-dac-steering.md). Operating points of one ring stage fed 100 uA (2026-12-21, schematic) show the cause. The DAC's current sources (L = 1.54 um) follow the diode and main tail (L = 0.5 um) only loosely, so the DAC's share of the tail current moves with process and temperature:

| case | main tail (mA) | DAC at code 255 (uA) | DAC share |
|---|---|---|---|
| typ | 1.265 | 134 | 9.6% |
| slow, 125 C | 1.230 | 96 | 7.2% |
| slow, -40 C | 1.160 | 83 | 6.7% |
| fast, -40 C | 1.318 | 203 | 13.3% |

The fine range follows that share (17.8%, 13.3%, 11.5% and 24.4% at the same four cases). The tail nodes stay at 0.38 V or more at slow and -40 C, so headroom is not the cause.

Not yet tried:

- DAC sources, diode and main tail at one length, so the DAC's share of the tail is set by geometry alone. The DAC can then be sized for a share near 9% at every corner, which would also narrow the gain's spread between corners.
- A longer wait before the first hold of each transient when cold, about 10 ns, so the bench completes there.

The case stays listed in `signoff/pending` until a run at this crossing meets 1.35.
