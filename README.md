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

The TDC in the loop is still the first build's binary-search TDC with eight compares (`xschem/tdc_binary.sch`), placed behind the nine-decision port list of the logic by `spice/tdc.sp`. There ref and div each set a latch of kit cells, and one short pulse after the fall of ref clears both, so the search sees two clean rising edges whatever the width of the counter's div pulse and re-arms once a cycle (`doc/failures/tdc-edge-inputs.md`). Its decisions are summed with weights fitted to its real stage steps (`rtl/tdc_weights.svh`). Near zero its reading still has flats of 7 to 13 ps and reverses a few times, because its own near-tie decisions return after single points. The nine-compare sub-binary TDC with a done output is drawn but does not work yet, and is not in the tree (`doc/failures/tdc-nine-compare.md`).

## Results

Figures come from the schematics (xschem netlists with the kit's junction areas and estimated wire loads, no layout) in ngspice through `signoff run` in a clean clone on 2026-12-21 (the CI run), unless a row says otherwise, and from the sampled model where the row says so.

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest output frequency | 1.12 GHz | 0.684 GHz | 1.83 GHz | at most 2.0 GHz | `dco` |
| highest output frequency | 4.94 GHz | 3.02 GHz | 8.20 GHz | at least 2.75 GHz | `dco` |
| least overlap of adjacent bands | 54.1% | 35.9% | 70.5% | at least 10% | `dco` |
| least fine range over the largest band step | 2.01 | 1.46 | 2.81 | at least 1.35 (own row) | `dco` |
| oscillator gain near 2.5 GHz, mid-code | 0.078% a code | 0.069% a code | 0.107% a code | at most 0.08% at typ (own row) | `dco` |
| div2 from a ring-like source, 2.0 to 4.0 GHz | divides | divides to 2.75 GHz | divides | no miscount (own row) | `div2` |
| divider miscounts, M = 8 to 11 at 2.0 and 2.75 GHz (4.0 GHz at fast) | 0 | 0 | 0 | none (own row) | `divider` |
| div pulse width, share of the counter clock | 0.45 to 0.47 | 0.46 to 0.48 | 0.31 at 4 GHz, not met | 0.35 to 0.65 (own row) | `divider` |
| largest voltage across an sg13_lv device in the divider | 1.57 V, not met | 1.46 V, not met | 1.67 V, not met | 1.32 V (own row) | `divider` |
| TDC step near zero (least squares, +-40 ps) | 2.55 ps | 4.48 ps | 1.91 ps | under 6 ps | `tdc` |
| TDC linear range, div leading / lagging | 350 / 300 ps | 500 / 500 ps | 259.9 / 250.1 ps | over 250 ps | `tdc` |
| TDC reading reversals near zero (1 ps sweep) | 3, not met | 3, not met | 7, not met | none | `tdc` |
| widest flat / step across zero within +-40 ps | 10.0 / 28.1 ps | 13.0 / 13.4 ps | 7.0 / 11.4 ps | 6 ps in the plan | `tdc` |
| TDC zero offset | -4.0 ps | -6.4 ps | -3.9 ps | | `tdc` |
| wrong signs at +-0.8, 3.5 and 3.9 ns, div 0.3 and 0.48 ns | 0 | 0 | 0 | | `tdc` |
| TDC resolve time after the later edge | 2.13 ns | 3.20 ns, not met | 1.54 ns | 3 ns | `tdc` |
| lock time from cold start, worst ratio | 10.09 us | 8.89 us | 9.92 us | 15 us | `model` (model) |
| tracking bandwidth after trim, all ratios | 4.22 to 4.39 MHz | 4.09 to 4.43 MHz | 4.11 to 4.59 MHz | 3 to 6 MHz | `model` (model) |
| jitter peaking after trim, worst ratio | 0.45 dB | 0.46 dB | 0.46 dB | 1.5 dB | `model` (model) |
| high-gear peaking, worst ratio | 1.42 dB | 1.94 dB | 1.53 dB | 3 dB (own row) | `model` (model) |
| largest error over the last 64 cycles of a 100 ps step, measured TDC | 4.5 ps | 2.9 ps | 4.0 ps | 10 ps (own row) | `model` (model) |
| integrated jitter, 10 kHz to 62.5 MHz | 3.20 ps | 3.07 ps | 3.59 ps | 8 ps at slow | `model` (model estimate) |
| logic bench failed checks | 0 | | | none | `logic` (RTL in Icarus) |
| logic outputs unknown after reset | 0 | | | none | `logic` (RTL in Icarus) |
| largest edge error, last 16 reference cycles | 5.24 ps | 5.42 ps | 16.1 ps | 20 ps | `settle` |
| frequency error, last 16 reference cycles | 33.8 ppm | 33.3 ppm | 44.5 ppm | 100 ppm | `settle` |
| oscillator cycles against N, last 16 reference cycles | 0 off | 0 off | 0 off | none (own row) | `settle` |
| lock line asserted | no | no | no | yes (own row) | `settle` |
| peak-to-peak edge error, 80 settled cycles | 13.3 ps | 13.5 ps | 25.5 ps, not met | 20 ps (own row) | `settle` |
| largest tone, 80 settled cycles | -32.1 dBc | -37.6 dBc | -28.1 dBc, not met | -30 dBc (own row) | `settle` |
| largest edge error at the TDC, last 16 reference cycles | 7.20 ps | | | 20 ps | `loop`, whole loop on transistors |
| frequency error, last 16 reference cycles | 8.97 ppm | | | 100 ppm | `loop`, whole loop on transistors |
| phase0 periods against N, last 16 reference cycles | 0 off | | | none (own row) | `loop`, whole loop on transistors |

The model rows now print at every corner: the TDC takes its inputs as edges, so the dead zone at slow is gone, and the largest error of the tail of a phase step on the measured transfer, with its flats, is a row of its own (at most 10 ps) instead of a stop. The jitter figures are estimates: the ring's noise comes from `.noise` at ten frozen points of the cycle and an impulse sensitivity function from 20 charge kicks, to which the model adds the TDC's and the DAC's quantisation and a reference at -150 dBc/Hz, each shaped by the loop (`pheasant/noise.py`, `pheasant/model.py`). The divider, the buffers and the TDC's own device noise are left out.

![Tuning curves at typ](doc/plots/tuning_typ.png)
![Phase noise by source at slow](doc/plots/noise_slow.png)

The phase-noise plot is from the model run at slow of 2026-12-21 made before the TDC's input widening (3.14 ps); the tuning plot is from the dco bench of 2026-12-21 before its charge-pulse start.

The DCO rows come from the stepped dco bench (16 bands at codes 0 and 255, and codes 112 to 144 on the band nearest 2.5 GHz, in ten transients started by a charge pulse). The runs at the crossings of slow process with -40 C and of fast process with 125 C and low supplies are in `doc/dco_crossings.md`; they were made with the bench's earlier start, and at slow and -40 C the fine range was 1.26 band steps, under the 1.35 that the plan needs.

The `model` bench measures at its corner every band that brackets one of the four output frequencies at mid-code (codes 0, 128 and 255, in two transients), the TDC through `spice/tdc.sp` from -300 to 300 ps (1 ps apart within plus or minus 40 ps) with its decisions and done read at the logic's capture and the time to its last output transition, and the ring's noise. It then runs the RTL's own cold start in Icarus at every ratio around those bands and the TDC's captured table with its measured resolve time, and the sampled loop on the trimmed gains. On the measured table the cold start ends in cal_fail at every ratio at typ and at N = 16, 20 and 22 at slow, and locks within 10.06 us at every ratio at fast, because the binary TDC's reading jumps across zero by more than the acquisition's hand-over and the lock window allow (model bench, `signoff sim`, 2026-12-21, `doc/failures/model-cold-start-measured-tdc.md`). The lock-time, bandwidth and jitter rows in the table above are from the CI run's earlier bench, whose TDC was ideal. The `logic` bench runs the RTL around the same Python blocks with typed-in parameters of every corner (`tests/cases/logic_blocks.toml`): cold starts at every ratio, a target no band reaches, a drift that rails the DAC, a frequency jump, a ratio write, the trim over oscillator gain and TDC step, count errors at a band boundary and an unresolved late code.

The loop bench runs every block on transistors at typ with the logic in d_cosim through Verilator. It takes the band and a first code from stepped DCO transients at the corner and the preset code from two runs of the loop's own deck held open, then closes the loop from the preset with div leading. VDD, VCC and the die ground each reach the board through 0.2 ohm and 1 nH, and the logic's 13 pC a cycle is drawn from VDD after every reference edge (`doc/supply_ripple.md`). In the CI run of 2026-12-21 the loop pulled in from -126.1 ps and held the last 16 of 36 closed cycles within 7.20 ps and 8.97 ppm, with a trend of 0.07 ps a cycle and phase0 counting exactly N periods in every cycle. The lock line did not rise, because after a preset start the logic needs 16 cycles in the high gear and 64 in the low gear, more than the run holds. The held-open runs saw 19.5 mV of ripple between VDD and the die ground and 7.8 mV on VCC, and the ring's period moved between 397.5 and 401.8 ps within a reference cycle. The logic's drives sit on the die ground, each supply pin has 0.5 pF to the board, and the preset and closed run use one integration method, because a Gear closed run after a trap preset had started 2.6 DAC codes off and the logic's drives against the board ground had made a false phase0 edge (`doc/failures/loop-gear-preset.md`, `doc/failures/loop-die-ground-bridges.md`).

![Lock transient at typ](doc/plots/lock_typ.png)

The lock plot is drawn by `scripts/plot_lock.py` from the lock_transient.csv of the CI run of 2026-12-21.

### Settling run and cycles on transistors

The whole loop on transistors takes about an hour of CPU a corner, so at every corner the specification's two-run alternative serves. The `settle` bench is the settling run, and it runs at every corner in CI. Its oscillator and dividers are behavioural, and everything else is not:

| part | how it is simulated |
|---|---|
| oscillator | behavioural: reads the band and DAC lines at half VDD and integrates its phase from a curve fitted to DCO runs that the bench makes at the corner |
| divide-by-two and counter | behavioural: one pulse every N oscillator cycles, with the restart latency, width and edges of a divider run that the bench makes at the corner |
| reference buffer, TDC | transistors |
| logic | d_cosim through Verilator, behind kit standard cells |

It starts from preset codes with div leading by about 125 ps, writes the lock window converted to plus or minus 10 ps from a TDC sweep that it makes at the corner, and runs to reference edge 160. The acquisition's hand-over to the trim has its own register, so the written window does not move it. At every corner the loop pulled in and held the last 16 cycles within 20 ps and 100 ppm, but the logic's lock line never rose: the TDC's reading near zero jumps by more than the window at typ, the loop sits about 10 ps late at slow, and single near-tie codes break the count at fast (`doc/failures/settle-lock-window.md`).

The `cycles` bench (every block on transistors, started in lock, ten cycles and then eight after a 40 ps phase step) runs with `make cycles` but is not in the CI configuration. With a 16 ps largest step (checked against a 4 ps run) it took 1484 and 1680 CPU seconds at typ and fast, and about 3200 at slow with Gear (signoff sim, 2026-12-21, before the TDC's edge inputs and the loop deck's drives on the die ground), so three corners would take the whole run past five CPU hours. In those runs the loop counted exactly N periods in every cycle at every corner; at fast it found no correction of the wrong sign, a spur of -32.7 dBc and 18.7 ps of jitter within the locked cycles, and the step response differed from the model's by 21.0%. The typ run started 376.5 ps from lock, a ring cycle off its preset, and the slow run, still at the former 8 ps step, did not hold lock and corrected twice with the wrong sign (`doc/failures/cycles-*.md`).

Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`. CI prints that list on every run.

## Use

Two commands do all set-up on a fresh machine of the chip kind (ngspice, xschem, Verilator, Icarus, yosys and the IHP SG13G2 kit in `$PDK_ROOT` come with it):

| command | what it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner (`CORNER=slow` or `fast` for the others), with the logic in d_cosim through Verilator |
| `make test` | the tests: unit tests of the measurements and decks, then `signoff run` on every configuration in `signoff/` |

Both start with `make setup`, which installs the Python packages (numpy, scipy, matplotlib, pytest, control, cocotb). `make dco`, `make div2`, `make divider`, `make tdc`, `make settle` and `make cycles` run one bench at `CORNER`. `make model CORNER=slow` prints the model's bandwidth, peaking, lock time and jitter estimate and draws the phase noise by source. `make logic` lints the RTL and runs the logic bench, then stops with a message, because the OpenROAD flow of the logic is not built yet. The targets `layout` and `datasheet` are not built yet and say so.

`.ci/run` prints every bench's CPU seconds and the total. In the CI run of 2026-12-21 the benches took 17732 CPU seconds (4.93 h) by their own figures, and the whole run 58 minutes of wall time on 8 cores: dco 4071, model 2276, settle 4062, loop 3385, tdc 1639, divider 1694, div2 433 and logic 173. That is under the five hours that the plan allows and well over the three that it aims at, with no room for the cycles bench's three corners (about 4300 CPU seconds more). The last 15 minutes of that run shared the machine with three development runs, and a CPU second then costs more, but the margin is too small either way: CPU is the first thing to win back. Crossing runs of the shortest benches are in `doc/crossings.md`.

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
