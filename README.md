# pheasant-lanes

pheasant-lanes is the clock source of a four-lane, 10 Gb/s quarter-rate serial receiver on IHP SG13G2. It is an integer-N all-digital PLL that multiplies a 125 MHz reference by N = 16, 18, 20 or 22 and delivers eight phases, 45 degrees apart, at 2.0 to 2.75 GHz to the samplers of every lane. Its phase detector is a semi-vernier binary-search TDC, after "A Study on the Noise Improvement of All Digital Phase-Locked Loop Using Time-to-Digital Converter" (Ahn, Lee, Lee and Moon, 2015), section II.

```
 ref_in ─► refbuf ─► ref ──────────────┬──────────────► logic clock
                                       ▼
                                 ┌──────────┐ q[8:0], done ┌───────────────────────┐
                     div ──────► │   TDC    │ ───────────► │ logic (SystemVerilog) │
                      ▲          └──────────┘              │ sequencer, band and   │
 ┌─────────┐  ┌──────────┐  ┌────────┐  ┌────────┐         │ DAC search, PI filter │
 │ counter │◄─│ cml2cmos │◄─│ div2   │◄─│ divbuf │         │ with gears, DAC       │
 │ ÷8..11  │  └──────────┘  │ CML ÷2 │  └────────┘         │ modulator, gain trim, │
 └─────────┘                └────────┘       ▲             │ lock detect, registers│
                      band (15 lines), dac[7:0] ◄────────── └───────────────────────┘
                                  ┌──────────┴────────────────────┐
                                  │ DCO: 4-stage HBT CML ring,    │──► 8 phase buffers ──► 4 lanes
                                  │ 15-unit band bank, tail DAC   │    (wire and 4 samplers each)
                                  │ on complementary lines, bias  │
                                  └───────────────────────────────┘
```

After reset the logic waits 64 reference cycles, finds the band by counting divider edges against the target, counts the band's end codes, interpolates the DAC code and checks it, then restarts the dividers and closes the loop in a high gear pre-scaled from those counts. A gain trim measures the oscillator gain per code in TDC steps, scales the low gear, and lock is declared after 64 cycles within plus or minus 10 ps. `rtl/README.md` has the sequence, the ports and the register map.

The TDC in the loop is still the first build's binary-search TDC with eight compares (`xschem/tdc_binary.sch`), placed behind the nine-decision port list of the logic by `spice/tdc.sp`. The nine-compare sub-binary TDC with a done output is drawn but does not work yet, and is not in the tree (`doc/failures/tdc-nine-compare.md`).

## Results

Figures come from the schematics (xschem netlists with the kit's junction areas and estimated wire loads, no layout) in ngspice through `signoff sim` on 2026-12-21, unless a row says otherwise, and from the sampled model where the row says so. CI reruns every bench in `signoff/pll.toml` with `signoff run`.

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest output frequency | 1.12 GHz | 0.685 GHz | 1.83 GHz | at most 2.0 GHz | `dco` |
| highest output frequency | 4.94 GHz | 3.02 GHz | 8.20 GHz | at least 2.75 GHz | `dco` |
| least overlap of adjacent bands | 54.2% | 36.0% | 70.6% | at least 10% | `dco` |
| least fine range over the largest band step | 1.99 | 1.45 | 2.80 | at least 1.35 (own row) | `dco` |
| oscillator gain near 2.5 GHz, mid-code | 0.078% a code | 0.067% a code | 0.106% a code | at most 0.08% at typ (own row) | `dco` |
| div2 from a ring-like source, 2.0 to 4.0 GHz | divides | fails at 2.75 GHz, not met | divides | no miscount (own row) | `div2` |
| divider miscounts, M = 8 to 11 at 2.0 and 2.75 GHz (4.0 GHz at fast) | 0 | 0 | 0 | none (own row) | `divider` |
| div pulse width at 2.0 / 2.75 GHz | 0.47 / 0.33 ns | 0.48 / 0.34 ns | 0.43 / 0.30 ns, 0.16 ns at 4 GHz, not met | 0.35 to 0.65 of the counter clock (own row) | `divider` |
| largest voltage across an sg13_lv device in the divider | 1.57 V, not met | 1.45 V, not met | 1.66 V, not met | 1.32 V (own row) | `divider` |
| TDC slope near zero (least squares, +-40 ps) | 2.76 ps | 4.58 ps | 1.90 ps | under 6 ps | `tdc`, 2026-12-20 |
| TDC linear range, div leading / lagging (50 ps grid) | 350 / 300 ps | 500 / 500 ps | 250 / 250 ps, not met (249.999 ps) | over 250 ps | `tdc`, 2026-12-20 |
| TDC code reversals near zero (1 ps sweep) | 2 | 3 | 7 | none | `tdc`, 2026-12-20 |
| TDC resolve time after the later edge | 1.95 ns | 2.98 ns | 1.38 ns | 3 ns | `tdc`, 2026-12-20 |
| lock time from cold start, worst ratio | 9.89 us | 8.86 us | 9.86 us | 15 us | `model` (model) |
| tracking bandwidth after trim, all ratios | 4.18 to 4.81 MHz | 4.21 to 4.39 MHz | 4.00 to 4.25 MHz | 3 to 6 MHz | `model` (model) |
| jitter peaking after trim, worst ratio | 0.46 dB | 0.45 dB | 0.46 dB | 1.5 dB | `model` (model) |
| high-gear peaking, worst ratio | 1.45 dB | 1.89 dB | 1.84 dB | 3 dB (own row) | `model` (model) |
| integrated jitter, 10 kHz to 62.5 MHz | 3.31 ps | 3.14 ps | 3.63 ps | 8 ps at slow | `model` (model estimate) |
| logic bench failed checks | 4, not met | | | none | `logic` (RTL in Icarus) |
| logic outputs unknown after reset | 0 | | | none | `logic` (RTL in Icarus) |
| largest edge error, last 16 reference cycles | 8.80 ps | | | 20 ps | `loop`, whole loop on transistors, from -126 ps |
| frequency error, last 16 reference cycles | 63.2 ppm | | | 100 ppm | `loop`, whole loop on transistors |
| phase0 periods against N, last 16 reference cycles | 0 off | | | none (own row) | `loop`, whole loop on transistors |

The TDC rows of 2026-12-20 come from the same cell and bench as today (renamed from `tdc` to `tdc_binary`); a rerun at fast on 2026-12-21 gave the same figures. The jitter figures are estimates: the ring's noise comes from `.noise` at ten frozen points of the cycle and an impulse sensitivity function from 20 charge kicks, to which the model adds the TDC's and the DAC's quantisation and a reference at -150 dBc/Hz, each shaped by the loop (`pheasant/noise.py`, `pheasant/model.py`). The divider, the buffers and the TDC's own device noise are left out. At slow the ring's noise near its harmonics gives 73% of the total and the DAC's quantisation 23%.

![Tuning curves at typ](doc/plots/tuning_typ.png)
![Phase noise by source at slow](doc/plots/noise_slow.png)

The DCO rows come from the stepped dco bench (16 bands at codes 0 and 255, and codes 112 to 144 on the band nearest 2.5 GHz, in six or seven transients). The runs at the crossings of slow process with -40 C and of fast process with 125 C and low supplies are in `doc/dco_crossings.md`; at slow and -40 C the fine range is 1.26 band steps, under the 1.35 that the plan needs.

The `model` bench measures the DCO near 2.5 GHz, the TDC near zero and the ring's noise at its corner, then runs the RTL's own cold start in Icarus around those blocks at every ratio and the sampled loop on the trimmed gains. The `logic` bench runs the RTL around the same Python blocks with typed-in parameters of every corner (`tests/cases/logic_blocks.toml`): cold starts at every ratio, a target no band reaches, a drift that rails the DAC, a frequency jump, a ratio write, the trim over oscillator gain and TDC step, count errors at a band boundary and an unresolved late code.

The loop bench runs every block on transistors at typ with the logic in d_cosim through Verilator. It takes the band and a first code from two stepped DCO transients at the corner and the preset code from two runs of the loop's own deck held open, one divider start each, at two codes six apart. The closed run makes the same writes with the preset code and moves the reference by the restart offset that the held-open run measured, so that the loop starts with div leading by about 130 ps. VDD, VCC and the die ground each reach the board through 0.2 ohm and 1 nH, the logic's 13 pC a cycle is drawn from VDD after every reference edge, and both supplies carry damped decoupling sized for the 2 nH loop (`doc/supply_ripple.md`).

![Lock transient at typ](doc/plots/lock_typ.png)

At typ (signoff sim, 2026-12-21) the loop pulled in from -126 ps within 14 reference cycles in the high gear, overshot to +18 ps and held the last 16 of 44 closed cycles within 8.8 ps and 63 ppm, with the DAC dithering over codes 148 to 150 and phase0 counting exactly 20 periods a cycle. The edge error still moved by -0.5 ps a cycle over the last 16 cycles (+0.09 over the 16 before), the tail of the PI response, so the frequency figure is not yet that of a held lock. The held-open run saw 19.5 mV of ripple between VDD and the die ground and 7.8 mV on VCC, and the ring's period moved between 397.3 and 402.2 ps within a reference cycle. The closed transient took 2350 CPU seconds and the preset runs 1050.

### Settling run and cycles on transistors

The whole loop on transistors takes over 30 CPU minutes a corner, so at every corner the specification's two-run alternative must serve. Both benches are written, and neither is in the CI configuration yet.

The `settle` bench is the settling run. Its oscillator and dividers are behavioural, and everything else is not:

| part | how it is simulated |
|---|---|
| oscillator | behavioural: reads the band and DAC lines at half VDD and integrates its phase from a curve fitted to DCO runs that the bench makes at the corner |
| divide-by-two and counter | behavioural: one pulse every N oscillator cycles, with the restart latency, width and edges of a divider run that the bench makes at the corner |
| reference buffer, TDC | transistors |
| logic | d_cosim through Verilator, behind kit standard cells |

At typ (signoff sim, 2026-12-21) it started from -128.8 ps, held the last 16 of 234 cycles within 8.79 ps and 27 ppm, with 18.1 ps peak to peak over the last 80 cycles and a largest tone of -34.1 dBc at 7.8 MHz, but the logic never asserted lock, because the binary TDC's edge error saws across the plus or minus 10 ps window. The run took 1355 CPU seconds, so three corners would take CI past five CPU hours. The `cycles` bench (every block on transistors, started in lock, ten cycles and then eight after a phase step) has not run.

Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`. CI prints that list on every run.

## Use

Two commands do all set-up on a fresh machine of the chip kind (ngspice, xschem, Verilator, Icarus, yosys and the IHP SG13G2 kit in `$PDK_ROOT` come with it):

| command | what it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner (`CORNER=slow` or `fast` for the others), with the logic in d_cosim through Verilator |
| `make test` | the tests: unit tests of the measurements and decks, then `signoff run` on every configuration in `signoff/` |

Both start with `make setup`, which installs the Python packages (numpy, scipy, matplotlib, pytest, control, cocotb). `make dco`, `make div2`, `make divider`, `make tdc`, `make settle` and `make cycles` run one bench at `CORNER`. `make model CORNER=slow` prints the model's bandwidth, peaking, lock time and jitter estimate and draws the phase noise by source. `make logic` lints the RTL and runs the logic bench, then stops with a message, because the OpenROAD flow of the logic is not built yet. The targets `layout` and `datasheet` are not built yet and say so.

`.ci/run` prints every bench's CPU seconds and the total. The benches in the configuration add up to about four CPU hours (the dco bench alone about 1.5 hours), over the three hours that the plan aims at and under the five that it allows.

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on `PATH`. `signoff run signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows in `signoff/pll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the tree

| folder | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics and symbols (the ring stage is written by `scripts/make_ring_stage.py`) |
| `spice/` | hand-written levels above the leaf cells (`dco`, `divider`, `tdc`, `pll_top`) |
| `rtl/` | the loop logic in SystemVerilog, the TDC weights and the d_cosim wrapper |
| `benches/` | bench scripts run through `signoff` (`dco`, `div2`, `divider`, `tdc`, `loop`, `settle`, `cycles`, `model`, `logic`) and development benches |
| `pheasant/` | Python for the benches: ngspice runs, measurements, DCO, noise and logic decks, the model's blocks and the sampled model |
| `tests/` | unit tests, the logic's cocotb bench in `tests/logic/`, own inputs in `tests/cases/`, the logic fault in `tests/faults/` |
| `doc/` | design review, design failures, supply ripple, crossing runs and plots |
