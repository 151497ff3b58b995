# DCO: the tail DAC falls at its major carry

At band 8 (typ, schematic, development runs of `pheasant.dco.run_point`) the frequency at code 128 lies below the frequency at code 127, so the DAC is not monotonic at its major carry.

| DAC current sources | code 127 (GHz) | code 128 (GHz) | step (MHz) |
|---|---|---|---|
| binary widths 0.16 to 25.6 um, L = 1 um | 2.5565 | 2.5511 | -5.4 |
| 2^k fingers of 0.16 um, L = 1 um | 2.6181 | 2.6152 | -2.9 |
| 2^k fingers of 0.32 um, L = 2 um, switches twice as wide | 2.7828 | 2.7817 | -1.1 |

Equal fingers removed the narrow-width error between bits, and longer sources with wider switches shrank the step further, so part of the error comes from the drain voltage of each source, which differs between the main tail (0.52 V) and the feed-forward tail (0.59 V) and with the drop across its switch. The last variant also steered more current, which raised the DCO's supply power from 10.1 to 10.8 mW and would put the ring over its 9 mW budget. We did not find the rest of the cause in time.

The cell keeps the second variant. The dco bench prints the step as `carry_step_mhz`, and it stays negative until the DAC is fixed. The likely fix is to build the two top bits as three equal thermometer segments and to cascode the sources, so that every unit sees the same drain voltage whichever tail it feeds.
