# Crossing runs

The sign-off corners pair slow process with 125 C and wcs passives, and fast process with -40 C and bcs passives. We run the div2, divider, tdc and lanes benches once more at four crossings, outside CI, from the schematics:

| crossing | process | res, cap, hbt | temperature | VDD | VCC |
|---|---|---|---|---|---|
| slow, -40 C | ss | wcs | -40 C | 1.14 V | 1.425 V |
| fast, 125 C, low supplies | ff | bcs | 125 C | 1.14 V | 1.425 V |
| ss_bcs | ss | bcs | 125 C | 1.14 V | 1.425 V |
| ff_wcs | ff | wcs | -40 C | 1.26 V | 1.575 V |

The first two vary the slow and fast corners. The last two are corners of their own in `crossings/pll_crossings.toml`, which includes `signoff/pll.toml` and lies outside signoff/, so CI does not run it. That file also holds the first crossing as the corner slow_cold, and the lanes bench with its row lane_edges:

    signoff sim signoff/pll.toml BENCH --corner slow --at temp=-40
    signoff sim crossings/pll_crossings.toml lanes --corner slow_cold
    signoff sim signoff/pll.toml BENCH --corner fast --at temp=125 --at vdd=1.14 --at vcc=1.425
    signoff sim crossings/pll_crossings.toml BENCH --corner ss_bcs
    signoff sim crossings/pll_crossings.toml BENCH --corner ff_wcs

The benches take their required frequencies from the corner's name. At the fast variant they must divide up to 4.0 GHz, and at the other three up to 2.75 GHz.

## Results

The div2, divider and tdc runs below were made on 2026-12-22, and the lanes and model runs on 2026-12-23, with `signoff sim` from the schematics. The div2 and tdc decks start from a supply ramp (doc/failures/bench-cold-operating-point.md). The div2 and divider runs are on commit 0e7cc33, with the mended cml2cmos (doc/failures/div-cml2cmos-cold.md). The tdc runs are on commit 3ab3dc6, whose TDC deck is the same, since it holds no cml2cmos. The CPU seconds are the bench's own and were read on a machine shared with other runs.

### div2

| crossing | 2.0 GHz | 2.75 GHz | 4.0 GHz | restart cycles at 2.75 GHz | div2 power at 2.75 GHz | miscounts | CPU s |
|---|---|---|---|---|---|---|---|
| slow, -40 C | divides | divides | no clean restart | 3.214, 2.826, 3.230 | 1.035 mW | 0 | 88 |
| fast, 125 C, low supplies | divides | divides | divides | 2.430, 1.940, 2.432 | 1.960 mW | 0 | 89 |
| ss_bcs | divides | divides | no clean restart | 2.829, 2.473, 2.862 | 1.837 mW | 0 | 90 |
| ff_wcs | divides | divides | divides | 2.385, 1.902, 2.388 | 1.321 mW | 0 | 104 |

Before the mend (commit 3ab3dc6) the slow and -40 C run divided at 2.0 GHz only, and cml2cmos gave no output edge at 2.75 GHz, so it read one miscount. The other three crossings met their count before the mend as well.

### divider

| crossing | miscounts | div pulse width, share of the clock | largest voltage across an sg13_lv device | CPU s |
|---|---|---|---|---|
| slow, -40 C | 1, missed (M = 10 at 2.75 GHz) | 0.539 to 0.561 | 1.320 V | 231 |
| fast, 125 C, low supplies | 0 | 0.516 to 0.538 | 1.209 V | 335 |
| ss_bcs | 0 | 0.542 to 0.556 | 1.239 V | 220 |
| ff_wcs | 0 | 0.516 to 0.523 | 1.340 V, over 1.32 V | 254 |

Before the mend the slow and -40 C run miscounted every block at 2.75 GHz (7 in all), and ff_wcs read 1.349 V.

### tdc

The rows typ, slow and fast are the same bench on the same commit at the sign-off corners, for comparison. Limits: step at most 6 ps, each range at least 250 ps, no reversal, widest flat and step across zero at most 6 ps, step dependence at most 0.5 ps, time step at most 0.2 ps, no wrong sign, resolve at most 3 ns.

| run | step (ps) | range neg / pos (ps) | reversals | widest flat (ps) | step across zero (ps) | dependence (ps) | time step (ps) | wrong signs | resolve (ns) | hold (ns) | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2.58 | 357.2 / 341.6 | 4 | 12.0 | 25.8 | 4.61 | 0.130 | 0 | 2.11 | 1.37 | 1433 |
| slow | 4.63 | 522.6 / 501.2 | 1 | 13.0 | 13.9 | 0.20 | 0.192 | 0 | 3.19 | 1.93 | 1675 |
| fast | 2.13 | 258.9 / 247.5 | 8 | 7.0 | 19.2 | 4.10 | 0.251 | 2 | 1.57 | 1.00 | 1403 |
| slow, -40 C | 1.03 | 355.8 / 334.4 | 17 | 15.0 | 83.6 | 26.67 | 1.435 | 0 | 2.46 | 1.59 | 1513 |
| fast, 125 C, low supplies | stopped: no stage met both decisions of the stage before it | | | | | | | | | | not printed, 2281 s of wall time |
| ss_bcs | 4.63 | 522.6 / 501.2 | 1 | 13.0 | 13.9 | 0.20 | 0.192 | 0 | 3.19 | 1.93 | 1612 |
| ff_wcs | 2.13 | 258.9 / 247.5 | 8 | 7.0 | 19.2 | 4.10 | 0.251 | 2 | 1.57 | 1.00 | 1417 |

The TDC's deck holds MOS devices only, with no resistor, capacitor or HBT model, so ss_bcs reads exactly as slow and ff_wcs exactly as fast.

### lanes

The lanes bench holds the DCO deck (bias, ring, the eight phase buffers and a lane load on every phase) at the band and code nearest each frequency for 80 ns, and counts the edges at every sampler input over the last 24 ns against the ring's periods (doc/benches.md). Each cell gives the missing edges over the 32 inputs and the least swing at an input. No run had an extra edge. The typ, slow, fast and slow, -40 C runs are on commit dfc8a48, the fast, 125 C and ss_bcs runs on 7104369 and the ff_wcs run on 80694cd, whose benches differ only in how they place the DCO holds. The first row is the phase buffer before its mend (commit bb2efbc). The CPU seconds were read on a machine shared with other runs.

| run | 2.0 GHz | 2.5 GHz | 2.75 GHz | CPU s |
|---|---|---|---|---|
| slow, -40 C, buffer before the mend | 0, 1.18 V | 1856 (every edge), 0.56 V | 2048 (every edge), 0.33 V | 1080 |
| typ | 0, 1.25 V | 0, 1.25 V | 0, 1.25 V | 687 |
| slow | 0, 1.18 V | 0, 1.16 V | 0, 1.12 V | 666 |
| fast | 0, 1.31 V | 0, 1.31 V | 0, 1.31 V | 895 |
| slow, -40 C (slow_cold) | 0, 1.21 V | 0, 1.19 V | 0, 1.16 V | 914 |
| fast, 125 C, low supplies | 0, 1.18 V | 0, 1.18 V | 0, 1.18 V | 735 |
| ss_bcs | 0, 1.19 V | 0, 1.18 V | 0, 1.17 V | 735 |
| ff_wcs | 0, 1.30 V | 0, 1.30 V | 0, 1.30 V | 1060 |

### model

The model bench at slow and -40 C (`--corner slow --at temp=-40`) stopped before its cold start. On commit dfc8a48 its DCO holds took the time step of the slow corner's 125 C and ran band 15 with 36 time steps a cycle against 50. On commit 48d272c, whose holds take the corner's temperature, its TDC transfer deck found no DC operating point (trouble with node ref), since that deck has no supply ramp.

## What these show

- At slow and -40 C, cml2cmos gave no output edge at 2.75 GHz before the mend, from too small a swing at its first inverters. The mend (first inverters' NMOS from 0.3 to 0.6 um) makes div2 divide there and leaves one miscount in the divider bench, so that crossing is still missed. At typ div2 no longer divides at 4.0 GHz, which no row requires there (doc/failures/div-cml2cmos-cold.md).
- At ff_wcs the divider's largest voltage across an sg13_lv device is 1.340 V, as at the fast corner (1.345 V on the same commit), from the clock and data feed-through in the counter (doc/failures/div-counter-overshoot.md).
- With the passives opposite the process, div2 and the divider met every count.
- At slow and -40 C the phase buffers passed no clock at 2.5 and 2.75 GHz before their mend, because their self-biased stages had almost no gain where VDD is close to Vtn + |Vtp| (doc/failures/periphery-duty-slow.md). Since the mend every sampler input receives every edge at all seven runs of the lanes bench.
- At slow and -40 C the TDC misses six rows. Its sign compare decided 0 in every stage cycle of +-1 to +-3 ps, and the residue it handed on ranged from 30 to 198 ps against about 291 ps at slow. Within 4 ps of zero the reading swings from -77 to +85 half steps, and the 1 ps reference run moved a residue by 1.4 ps against the 3 ps run, so the time step does not converge there either.
- At fast, 125 C and low supplies the tdc bench stopped on its own check, because in the stage cycles every later compare decided against the sign compare, so no stage met both decisions before it. Read again from the same waveforms (development script, not the bench), the reading stays within one half step of zero from -30 to +28 ps, and from -30 to +17 ps it has the wrong sign, +1 for div leading and -1 for div lagging. The search overshoots after the sign step, and the TDC does not resolve within +-30 ps there. A short deck of the same TDC at this crossing (lags of 0 to +-3 ps and +-20 ps, development run) decided alike from a DC start and from the supply ramp, so the ramp is not the cause. The run of 2026-12-21 on the earlier TDC read a 32 ps flat at the same crossing.
- At slow process, -40 C and low supplies the cold start fails at every ratio (cal_fail), because of the TDC's jump across zero there. The tdc figures above (the sign compare deciding 0 within 3 ps, an 83.6 ps step across zero) give that outcome, and the model bench, which stopped before its cold start there, gives no lock time to set against it.

## Not run

- The dco, settle, cycles and loop benches were not run at any crossing in this round, nor the phases bench's mismatch samples. The dco bench's earlier crossing runs are in dco_crossings.md, made with its earlier start.

## Earlier runs

- On 2026-12-20, with one inverter in place of the counter as cml2cmos's load, the div2 bench at slow and -40 C divided from 2.0 to 4.0 GHz. With the counter as load it divided at 2.0 GHz only until the mend of commit 0e7cc33.
- On 2026-12-21 the div2 and tdc decks found no operating point at slow and -40 C. At fast, 125 C and low supplies the tdc bench then read a flat of 32.0 ps near zero, and the settle bench's DCO holds did not settle at slow and -40 C. Those trees predate the counter's rebuild and the present TDC bench.
