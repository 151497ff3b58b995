# Crossing runs

The sign-off corners pair slow process with 125 C and fast process with -40 C. We ran the blocks' shortest benches once more at the two crossings, outside CI, on the tree of the CI run of 2026-12-21 (schematic, fitted TDC weights, div widened in spice/tdc.sp):

    signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40
    signoff sim signoff/pll.toml BENCH --corner fast --at temp=125 --at vdd=1.14 --at vcc=1.425

The dco bench's crossing runs are in `dco_crossings.md` and were made with its earlier start.

| bench | slow, -40 C | fast, 125 C, VDD 1.14 V, VCC 1.425 V |
|---|---|---|
| div2 | stopped: no operating point, trouble in the bias cell's HBT xq1 | divides 2.0 to 4.0 GHz, no fault |
| divider | 0 miscounts, pulses 0.48 to 0.49 of the clock, 1.585 V across an sg13_lv device | 0 miscounts, pulses 0.39 to 0.46 of the clock, 1.422 V across an sg13_lv device |
| tdc | stopped: no operating point, trouble at node ref | step 2.37 ps, range 400 / 400 ps, 3 reversals, flat of 32.0 ps near zero, resolve 2.29 ns |
| settle | stopped: a DCO hold of band 9 at code 64 still moved by 0.077% in its counted window | 36.5 ps and 15.8 ppm over the last 16 cycles, 9.6 ps peak to peak, -35.7 dBc, lock line not asserted |

What these show:
- At slow and -40 C two decks have no operating point. The divider bench, which starts the same bias cell from a different deck, runs there, so the start-up of the bias cell with the div2 bench's loads and of the TDC level with its 100 ohm source is the first thing to run down. The bias cell got its wire estimates after its last periphery run.
- At slow and -40 C the DCO settles more slowly after the charge-pulse start than the dco bench's holds allow, as the earlier start did (dco-cold-crossing.md).
- At fast and 125 C with low supplies the TDC has a 32 ps flat near zero, and the settling run sits at -36 ps inside it, beyond the 20 ps of the lock row. This is the same dead zone as at slow (tdc-narrow-div.md), and it needs the same mend.
- The divider's largest voltage across an sg13_lv device stays over 1.32 V at both crossings, as at the corners.

No block was mended after these runs, so each case is listed in `signoff/pending` (crossings).
