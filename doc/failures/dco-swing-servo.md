# DCO: the swing servo holds the swing but meets neither swing nor bias row

In a trial design that is not in this release, we added a swing servo to the bias (an amplifier holding a replica current times twelve rsil load squares at a fifth of VCC) and a DAC reference of the units' own length to each ring stage. The dco bench at three corners and two crossings (2026-12-22, schematic, `dco_swing.md`) shows the servo working. The least swing of the gain band stays within 0.183 to 0.238 V, the gain a code within 0.072 to 0.079%, and the fine ratio is 1.54 or more, also at slow and -40 C.

It misses its rows for these reasons:

- The reference was set for the ring current of the first build at typ, so the least swing stays under the row's 0.28 V at every corner. A higher reference would raise the ring's forward bias over 0.3 V, which is already 0.31 to 0.34 V at typ and fast, since the bias is 1.35 to 1.57 times the least swing in this ring.
- The phase buffers' forward bias (0.39 to 0.54 V) does not depend on the ring current. divbuf's drops to 0.22 to 0.31 V once its level shift is removed, but the divider bench then reads one moved restart at slow and 2.75 GHz, which it does not with the shift.
- The range margins shrink at slow (highest frequency 2.782 GHz against 2.75 GHz) and at fast (lowest 1.943 GHz against 2.0 GHz), because the old near-PTAT current helped the slow ring and held back the fast one.
- The crossings stop on the bench's settling check at holds of code 255 that follow a step from code 0 (-0.073% and -0.074%). Without the servo the fast and hot crossing settled. A rerun of that transient with more nets saved (2026-12-22) showed the feed-forward tail of stage 0 still rising from 0.82 to 0.89 V over 3 ns after the step to code 255, while ib_dac, ib and the servo's gate held within 2 mV, so the servo and the DAC reference do not drift; the cause was not found.

Next steps:

- The swing row and the forward-bias row need one definition that this ring can meet, for instance a swing of current times load, which the servo holds near 0.33 V.
- The bands' capacitance would need retuning for the range at slow and fast with a flat swing.
- The phase buffers need a smaller collector swing with more gain after their coupling capacitor.
