# pheasant-lanes

pheasant-lanes is the clock source of a four-lane, 10 Gb/s quarter-rate serial receiver on IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 125 MHz reference by N = 16, 18, 20 or 22 and delivers eight phases, 45 degrees apart, at 2.0 to 2.75 GHz to the samplers of every lane. Its phase detector is a semi-vernier binary-search TDC, after "A Study on the Noise Improvement of All Digital Phase-Locked Loop Using Time-to-Digital Converter" (Ahn, Lee, Lee and Moon, 2015), section II.

```
 ref_in ─► refbuf ─► ref ──────────────┬──────────────► logic clock
                                       ▼
                                 ┌──────────┐  code[7:0]  ┌───────────────────────┐
                     div ──────► │ SVBS TDC │ ──────────► │ logic (SystemVerilog) │
                      ▲          └──────────┘             │ PI filter with gears, │
 ┌─────────┐  ┌──────────┐  ┌────────┐  ┌────────┐        │ DAC modulator,        │
 │ counter │◄─│ cml2cmos │◄─│ div2   │◄─│ divbuf │        │ restart, registers    │
 │ ÷8..11  │  └──────────┘  │ CML ÷2 │  └────────┘        └───────────────────────┘
 └─────────┘                └────────┘       ▲                        │
                      band (15 lines), dac[7:0] ◄─────────────────────┘
                                  ┌──────────┴────────────────────┐
                                  │ DCO: 4-stage HBT CML ring,    │──► 8 phase buffers ──► 4 lanes
                                  │ 15-unit band bank, tail DAC,  │    (wire and 4 samplers each)
                                  │ rppd bias                     │
                                  └───────────────────────────────┘
```

## Results

Every figure below comes from the schematics (xschem netlists with the kit's junction areas and estimated wire loads, no layout) in ngspice, through `signoff sim` on 2026-12-20, unless a row says otherwise. CI reruns all of them with `signoff run`.

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest output frequency | 1.12 GHz | 0.68 GHz | 1.83 GHz | at most 2.0 GHz | `dco` bench, 2026-12-21 |
| highest output frequency | 4.94 GHz | 3.02 GHz | 8.20 GHz | at least 2.75 GHz | `dco` bench, 2026-12-21 |
| least overlap of adjacent bands | 54.2% | 36.0% | 70.6% | at least 10% | `dco` bench, 2026-12-21 |
| least fine range of a band over the largest band step | 1.99 | 1.45 | 2.80 | at least 1.35 (own row) | `dco` bench, 2026-12-21 |
| oscillator gain near 2.5 GHz, mid-code | 0.078% (1.91 MHz) a code | 0.067% (1.71 MHz) a code | 0.106% (2.63 MHz) a code | at most 0.08% at typ (own row) | `dco` bench, 2026-12-21 |
| div2 fed from divbuf, 2.0 to 4.0 GHz | divides | divides | divides | no miscount | `div2` bench |
| TDC slope near zero (least squares, +-40 ps) | 2.76 ps | 4.58 ps | 1.90 ps | under 6 ps | `tdc` bench |
| TDC linear range, div leading / lagging (50 ps grid) | 350 / 300 ps | 500 / 500 ps | 250 / 250 ps, not met (249.999 ps at the pins) | over 250 ps | `tdc` bench |
| TDC code reversals near zero (1 ps sweep) | 2 | 3 | 7 | none | `tdc` bench |
| TDC resolve time after the later edge | 1.95 ns | 2.98 ns | 1.38 ns | 3 ns | `tdc` bench |
| largest edge error, last 16 reference cycles | 9.9 ps | | | 20 ps | `loop` bench, whole loop on transistors, from -176 ps |
| frequency error, last 16 reference cycles | 92 ppm | | | 100 ppm | `loop` bench, whole loop on transistors |

The loop bench takes the band from DCO runs at the corner and the DAC code from two runs of the loop's own deck held open (dividers in reset, DAC at two codes), restarts the dividers from a reference edge, and from reference edge 7 on delays the reference by 130 ps, so that the loop starts with div leading by well over 100 ps. It runs 46 reference cycles at 50 steps a DCO cycle with the logic in d_cosim. Each supply reaches the die through 0.2 ohm and 1 nH, and the logic's 13 pC a cycle is drawn from VDD after every reference edge; VDD has about 0.9 nF of decoupling, part of it damped (`doc/failures/loop-supply-ringing.md`).

The div2 bench was also run once at the crossing of slow process, -40 C and VCC = 1.425 V, outside CI (`doc/div2_crossing.md`).

The DCO rows come from the stepped dco bench (16 bands at codes 0 and 255, and codes 112 to 144 on the band nearest 2.5 GHz, in six or seven transients). The band steps lie between 7.8% and 8.9% at typ and reach 9.2% at slow, and the least fine range is 17.8%, 13.3% and 24.4% at typ, slow and fast. The runs at the crossings of slow process with -40 C and of fast process with 125 C and low supplies are in `doc/dco_crossings.md`.

![Tuning curves at typ](doc/plots/tuning_typ.png)
![Lock transient at typ](doc/plots/lock_typ.png)

At typ the whole loop on transistors pulls in from -176 ps within about 20 reference cycles and holds the last 16 within 9.9 ps, with the DAC dithering between codes 134 and 135 (signoff sim of the loop bench, 2026-12-20; the first-order modulator's least step is 9.9 ps of divider phase a cycle, so the error saws by a few picoseconds and the 16-cycle frequency figure of 92 ppm has little margin against 100 ppm). The transient took 1715 CPU seconds (29 minutes) for 46 reference cycles, and the bench 35 minutes of wall time with its DCO and held-open runs. The CI run on the same commit (`signoff run`, clean clone, 2026-12-20) printed the same 9.88 ps and 92.05 ppm; there, beside the other benches, the transient took 1958 CPU seconds (33 minutes), and the whole bench 42.5 minutes of wall time including 9 DCO runs and 2 held-open runs for the preset (about 1000 CPU seconds on up to four workers). Device evaluation of the PSP MOSFETs dominates the transient. The path to this result is in `doc/failures/loop-not-settled.md`.

Rows of the specification that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`. CI prints that list on every run.

## Use

Two commands do all set-up on a fresh machine of the chip kind (ngspice, xschem, Verilator, Icarus, yosys and the IHP SG13G2 kit in `$PDK_ROOT` come with it):

| command | what it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner (`CORNER=slow` or `fast` for the others), with the logic in d_cosim through Verilator |
| `make test` | the tests: unit tests of the measurements and decks, then `signoff run` on every configuration in `signoff/` |

Both start with `make setup`, which installs the Python packages (numpy, scipy, matplotlib, pytest). `make dco`, `make div2` and `make tdc` run one block bench at `CORNER`. The targets `model`, `logic`, `layout` and `datasheet` are not built yet and say so.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on `PATH`. `signoff run signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols |
| `spice/` | hand-written levels above the leaf cells (`dco`, `divider`, `pll_top`) |
| `rtl/` | the loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | bench scripts run through `signoff` (`dco`, `div2`, `tdc`, `loop`) and development benches |
| `pheasant/` | Python for the benches: ngspice runs, measurements, DCO and logic decks |
| `tests/` | unit tests, own inputs in `tests/cases/` |
| `doc/` | design review, design failures, the div2 crossing run and plots |
