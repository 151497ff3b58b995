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

After reset the logic waits 64 reference cycles, finds the band by counting divider edges against the target, keeps of the two bracketing bands the one whose code lies nearer mid-code, counts the band's end codes, interpolates the DAC code and checks it, then restarts the dividers and closes the loop in a high gear pre-scaled from those counts. A gain trim measures the oscillator gain per code in TDC steps and scales the low gear. Lock is declared after 64 cycles within plus or minus 10 ps with at most two codes outside. The acquisition and the time from the trim to lock have 256 cycles each, with one restart, after which cal_fail is raised and the loop stays closed. `rtl/README.md` has the sequence, the ports and the register map.

The TDC in the loop is still the first build's binary-search TDC with eight compares (`xschem/tdc_binary.sch`) behind the nine-decision port list of `spice/tdc.sp`, which takes ref and div as edges. Its reading near zero has flats, reversals and a jump across zero, because its selects are released by unfrozen sense nodes. The nine-compare TDC with a frozen select and a default in every stage has been drawn seven times, and no design resolves within 3 ns at the slow corner, because its compare needs about 150 ps at typical to decide a residue of 1 to 2 ps (`doc/failures/tdc-nine-compare.md`). Several rows below miss on the binary TDC.

## Results

Every figure comes from one clean-clone CI run, the run of commit 0fb9051 on 2026-12-23 (77 minutes of wall time on 8 cores, 32,939 CPU seconds of user time by the shell's count), through `signoff run` on the xschem schematics (kit junction areas, estimated wire loads, no layout), except where the run column names another run, the model or the RTL.

| figure | typ | slow | fast | limit | run |
|---|---|---|---|---|---|
| lowest output frequency | 1.13 GHz | 0.688 GHz | 1.85 GHz | at most 2.0 GHz | `dco` |
| highest output frequency | 4.93 GHz | 3.03 GHz | 8.16 GHz | at least 2.75 GHz | `dco` |
| least overlap of adjacent bands | 53.8% | 35.8% | 70.1% | at least 10% | `dco` |
| least fine range over the largest band step | 2.04 | 1.46 | 2.76 | at least 1.35 (own row) | `dco` |
| oscillator gain near 2.5 GHz, mid-code | 0.077% a code | 0.067% a code | 0.106% a code | at most 0.08% at typ (own row) | `dco` |
| least ring swing on the band nearest 2.5 GHz | 0.202 V, not met | 0.299 V | 0.136 V, not met | at least 0.28 V (own row) | `dco` |
| largest ring swing on that band | 0.249 V | 0.358 V | 0.180 V | at most 0.45 V (own row) | `dco` |
| largest base-collector forward bias of any HBT | 0.528 V, not met | 0.611 V, not met | 0.441 V, not met | at most 0.3 V (own row) | `dco` |
| adjacent phase error at the sampler inputs, worst of 30 mismatch samples | 8.83 ps, not met | 8.98 ps, not met | 8.79 ps, not met | 3.5 ps | `phases` (slow and fast: signoff sim 2026-12-23 on dfc8a48) |
| power at 2.5 GHz, four lanes loaded, logic as 13 pC a cycle | 35.0 mW | | | 50 mW | `power` |
| missing or extra edges at the 32 sampler inputs at 2.0, 2.5 and 2.75 GHz | 0 | 0 | 0 | none (own row) | `lanes`, signoff sim 2026-12-23 on dfc8a48, outside CI; 0 also at the four crossings of `doc/crossings.md` |
| div2 miscounts, 2.0 to 2.75 GHz (4.0 GHz at fast) | 0 | 0 | 0 | none (own row) | `div2` |
| divider miscounts, every ratio | 0 | 0 | 0 | none (own row) | `divider` |
| div pulses outside 0.35 to 0.65 of the clock | 0 | 0 | 0 | none (own row) | `divider` |
| largest voltage across an sg13_lv device in the divider | 1.28 V | 1.25 V | 1.345 V, not met | 1.32 V (own row) | `divider` |
| TDC step near zero (least squares, +-40 ps) | 2.58 ps | 4.63 ps | 2.13 ps | under 6 ps (own row) | `tdc` |
| TDC range, div leading / lagging | 357 / 342 ps | 523 / 503 ps | 259 / 247 ps, not met | over 250 ps (own rows) | `tdc` |
| reversals in the 1 ps sweep over +-40 ps | 4, not met | 1, not met | 8, not met | none (own row) | `tdc` |
| widest flat within +-40 ps | 12.0 ps, not met | 13.0 ps, not met | 7.0 ps, not met | 6 ps (own row) | `tdc` |
| step of the reading across zero | 25.9 ps, not met | 13.9 ps, not met | 19.2 ps, not met | 6 ps (own row) | `tdc` |
| largest change of a stage step with the decision before | 4.61 ps, not met | 0.20 ps | 4.10 ps, not met | 0.5 ps (own row) | `tdc` |
| stage residue moved by the time step against 1 ps | 0.130 ps | 0.192 ps | 0.251 ps, not met | 0.2 ps (own row) | `tdc` |
| wrong signs at +-0.8, 3.5 and 3.9 ns, div 0.38 and 0.55 ns | 0 | 0 | 2, not met | none (own row) | `tdc` |
| TDC resolve time after the later edge | 2.11 ns | 3.19 ns, not met | 1.57 ns | 3 ns (own row) | `tdc` |
| lock time from cold start, worst ratio | cal_fail, not met | cal_fail, not met | 9.19 to 10.13 us on the model bench's sweep, cal_fail at N = 16, 18 and 20 on the tdc bench's transfer (logic bench), not met | 15 us | `model` (model, measured TDC decisions and bands); `logic` at fast (RTL in Icarus on `tests/cases/tdc_transfer_fast.csv`) |
| tracking bandwidth after trim | not reached | not reached | 4.34 to 4.62 MHz | 3 to 6 MHz | `model` (model) |
| jitter peaking after trim, worst ratio | not reached | not reached | 0.45 dB | 1.5 dB | `model` (model) |
| high-gear peaking, worst ratio | not reached | not reached | 1.75 dB | 3 dB (own row) | `model` (model) |
| largest error over the last 64 cycles of a 100 ps step | not reached | not reached | 2.92 ps | 10 ps (own row) | `model` (model) |
| integrated jitter, 10 kHz to 62.5 MHz | not reached | not reached, not met | 3.51 ps | 8 ps at slow | `model` (model estimate) |
| logic bench failed checks | 57, not met | | | none | `logic` (RTL in Icarus) |
| logic outputs unknown after reset | 0 | | | none | `logic` (RTL in Icarus) |
| violations after detailed routing, stock flow | not finished, 4,357 after two passes | | | none | `flow`, development run of 7c922fe on 2026-12-22, stopped at 90 minutes |
| worst setup or hold slack, stock flow | | -14.04 ns, not met | -1.18 ns, not met | 0 ns | `flow`, same run, globally routed database, 5% derate |
| largest edge error, last 16 reference cycles | 7.19 ps | 5.49 ps | 7.95 ps | 20 ps | `settle` |
| frequency error, last 16 reference cycles | 8.8 ppm | 31.8 ppm | 3.0 ppm | 100 ppm | `settle` |
| oscillator cycles against N, last 16 reference cycles | 0 off | 0 off | 0 off | none (own row) | `settle` |
| lock line asserted | no, not met | no, not met | no, not met | yes (own row) | `settle` |
| peak-to-peak edge error, 80 settled cycles | 13.7 ps | 17.0 ps | 19.1 ps | 20 ps (own row) | `settle` |
| largest tone, 80 settled cycles | -33.2 dBc | -35.2 dBc | -29.3 dBc, not met | -30 dBc (own row) | `settle` |
| largest edge error at the TDC, last 16 reference cycles | 15.1 ps | | | 20 ps | `loop`, whole loop on transistors |
| frequency error, last 16 reference cycles | 44.7 ppm | | | 100 ppm | `loop`, whole loop on transistors |
| phase0 periods against N, last 16 reference cycles | 0 off | | | none (own row) | `loop`, whole loop on transistors |
| edge error at the first closed cycle, started in lock | -16.1 ps | -7.6 ps | -14.1 ps | 20 ps (bench limit) | `cycles`, whole loop on transistors |
| oscillator cycles against N, 10 locked cycles | 0 off | 0 off | 0 off | none | `cycles`, whole loop on transistors |
| corrections of the wrong sign after a phase step | 0 | 0 | 0 | none | `cycles`, whole loop on transistors |
| step response against the model | 26.9%, not met | 27.6%, not met | 5.7% | 20% | `cycles`, whole loop on transistors, and model |
| reference spur | -33.3 dBc | -32.4 dBc | -34.8 dBc | -30 dBc | `cycles`, whole loop on transistors |
| deterministic jitter at the sampler inputs | 28.6 ps, not met | 38.8 ps, not met | 30.5 ps, not met | 20 ps | `cycles`, whole loop on transistors |

![Tuning curves at typ](doc/plots/tuning_typ.png)
![Phase noise by source at slow](doc/plots/noise_slow.png)
![Lock transient at typ](doc/plots/lock_typ.png)

The tuning plot is from a dco bench run of 2026-12-21, the phase-noise plot from a model run at slow of 2026-12-21 on an idealised TDC (3.14 ps, an estimate), and the lock plot from the loop bench's run in the CI run of 2026-12-21, before the divider was rebuilt (that run read 7.20 ps and 8.97 ppm, the run above 15.1 ps and 44.7 ppm). The benches are described in `doc/benches.md`. Rows that are not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`.

## Use

Two commands do all set-up on a fresh machine of the chip kind (ngspice, xschem, Verilator, Icarus, yosys, signoff and the IHP SG13G2 kit in `$PDK_ROOT` come with it):

| command | what it does |
|---|---|
| `make loop` | the main job: the whole loop on transistors at the typical corner (`CORNER=slow` or `fast` for the others), with the logic in d_cosim through Verilator |
| `make test` | the tests: unit tests of the measurements and decks, then `signoff run` on every configuration in `signoff/` |

Both start with `make setup`, which installs the Python packages (numpy, scipy, matplotlib, pytest, control, cocotb). `make dco`, `make div2`, `make divider`, `make tdc`, `make settle`, `make cycles`, `make phases` and `make power` run one bench at `CORNER` (`make phases` with its 30 mismatch samples), and `make tdc-mismatch` runs 30 fixed-seed mismatch samples of the TDC's sweep at typ. `make lanes` counts the edges at every sampler input at `CORNER`, which may also be a crossing of `crossings/pll_crossings.toml` such as `slow_cold`. `make model CORNER=slow` prints the model's bandwidth, peaking, lock time and jitter estimate and draws the phase noise by source. `make logic` lints the RTL, runs the logic bench and then takes the logic through the kit's stock OpenROAD flow (`doc/flow.md`); the flow does not finish within its 90-minute limit yet, so it is kept out of `make test`. `make datasheet` writes `doc/datasheet.md` from the output of a sign-off run (`SIGNOFF_OUT`, `build/signoff/pll` by default): every row's figure at each corner with its limit, status and bench, the verdict and the commit that was run (`COMMIT`, when the tree has moved on since). The target `layout` is not built yet and says so. `make test` runs as many benches at once as `nproc` gives.

`.ci/run` prints every bench's CPU seconds and the total. In the clean-clone run of 0fb9051 (2026-12-23, 77 minutes on 8 cores) the benches took, by their own figures: tdc 8,840, cycles 7,052, dco 3,776, model 3,314, settle 3,224, loop 3,141 (typ only), phases 1,917 (30 samples at typ), divider 1,528, div2 589, power 354 and logic 202, in all 33,937 CPU seconds (9.43 h), over the five-hour limit (pending ci_cpu). That machine ran slower than the one of the earlier runs: the div2 bench alone at typ on it, with nothing else running, took 162.5 CPU seconds against 95 s a corner in the clean-clone run of 68cd8b9, whose benches took 16,266 CPU seconds in all. The OpenROAD flow of the logic does not finish within its 90-minute limit yet and is run by `make logic` only, outside `make test` (`doc/flow.md`).

## Sign-off

The project needs `signoff`, the sign-off command of this workplace, on `PATH`. `signoff run signoff/pll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's rows in `signoff/pll.limits.toml` and the project's own rows in `signoff/pll.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints on every run.

## Documents

| file | contents |
|---|---|
| `doc/benches.md` | what each bench runs and how the figures are read |
| `doc/tdc_bench.md` | the TDC's bench, its figure definitions and the weights generator |
| `doc/design_review.rst` | the review findings, their fixes and the runs that cover them |
| `doc/failures/` | one note per design failure, with its cause and fix |
| `doc/crossings.md`, `doc/dco_crossings.md` | runs at the crossings of process and temperature |
| `doc/supply_ripple.md` | supply ripple of the held-open loop |
| `doc/dco_swing.md` | the ring's swing and the HBTs' base-collector forward bias |
| `doc/periphery.md` | reference buffer, bias start-up and phase buffer at every corner |
| `rtl/README.md` | the logic's sequence, ports, registers and timing |
| `doc/flow.md` | the logic's floorplan, constraints and results in the stock OpenROAD flow |
