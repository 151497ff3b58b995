# Benches

Every bench is a script in `benches/` that `signoff` runs at the typical, slow and fast corners (the logic bench once), and each prints its figures and its CPU seconds. Figures come from the xschem schematics with the kit's junction areas and estimated wire loads, except where a bench says that it runs the sampled model or the RTL.

## Blocks

- `dco` steps the DCO through its 16 bands at codes 0 and 255, and codes 112 to 144 on the band nearest 2.5 GHz, in about ten transients started by a charge pulse. It gives the range, the overlap of adjacent bands, the fine range against the largest band step and the gain a code. It also reads the swing of each ring stage, the largest |v(p_k) - v(p_k+4)| over a counted window, on the band nearest 2.5 GHz, and the largest base-collector forward bias of every npn13G2 in the ring stages, divider buffers and phase buffers, whose base and collector nets it finds by walking the netlists. The bias is read from each hold's start to its end, and in the first hold of a transient from its counted window, so start-up is left out (`dco_swing.md`).
- `div2` feeds div2 from divbuf with a ring-like source at 2.0, 2.75 and (typ and fast) 4.0 GHz, and checks the divide and the restart.
- `divider` runs div2, cml2cmos and the counter at every ratio at 2.0 and 2.75 GHz, and at 4.0 GHz at fast, into the TDC's input as load. It counts miscounts and holds the div pulse width and the largest voltage across any sg13_lv device.
- `tdc` drives `spice/tdc.sp` through 100 ohm with 50 ps edges. It reads every stage's residue from saved edges for lags near zero after either sign, a 1 ps sweep over plus and minus 40 ps, the range edges by an interval search, and the sign at plus and minus 0.8, 3.5 and 3.9 ns with the counter's narrowest and widest div. Its method and figure definitions are in `tdc_bench.md`.

The `div2` and `tdc` decks raise their supplies from 0 V along a half cosine, over 2 ns and 0.5 ns, because their DC solve finds no operating point at slow process and -40 C with the supplies up (`failures/bench-cold-operating-point.md`). A failed DC solve stops a bench with "no DC operating point".

## Model and logic

The `model` bench measures at its corner every band that brackets one of the four output frequencies (codes 0, 128 and 255), the TDC's decisions and done from -300 to 300 ps (1 ps apart within plus or minus 40 ps) read at the logic's capture with each point's resolve time, and the ring's noise. It then runs the RTL's own cold start in Icarus at every ratio around those measured blocks, and the sampled loop on the trimmed gains. The jitter figure is an estimate: the ring's noise comes from `.noise` at ten frozen points of the cycle and an impulse sensitivity function from 20 charge kicks, to which the model adds the TDC's and the DAC's quantisation and a reference at -150 dBc/Hz, each shaped by the loop (`pheasant/noise.py`, `pheasant/model.py`). The divider, the buffers and the TDC's own device noise are left out.

The `logic` bench runs the RTL in Icarus through cocotb around Python blocks: typed-in DCO and TDC parameters of every corner (`tests/cases/logic_blocks.toml`) and the TDC's transfers measured by the tdc bench at typ, slow and fast (`tests/cases/tdc_transfer_*.csv`, written by `scripts/tdc_transfer.py`). Its cases are cold starts at every ratio, preset starts, a target no band reaches, a transfer on which lock cannot assert, a drift that rails the integrator while locked, a frequency jump, a ratio write, the trim over oscillator gain and TDC step, count errors at a band boundary and an unresolved late code. Every cold start checks that its code ends within 64 to 192.

## Closed loop

The `loop` bench runs every block on transistors at typ with the logic in d_cosim through Verilator. It takes the band and a first code from stepped DCO transients at the corner and the preset code from two runs of the loop's own deck held open, then closes the loop from the preset with div leading. VDD, VCC and the die ground each reach the board through 0.2 ohm and 1 nH, and the logic's 13 pC a cycle is drawn from VDD after every reference edge (`supply_ripple.md`). The logic's drives sit on the die ground, each supply pin has 0.5 pF to the board, and the preset and closed run use one integration method (`failures/loop-gear-preset.md`, `failures/loop-die-ground-bridges.md`).

The whole loop on transistors takes about an hour of CPU a corner, so at every corner the specification's two-run alternative serves. The `settle` bench is the settling run:

| part | how it is simulated |
|---|---|
| oscillator | behavioural: reads the band and DAC lines at half VDD and integrates its phase from a curve fitted to DCO runs that the bench makes at the corner |
| divide-by-two and counter | behavioural: one pulse every N oscillator cycles, with the restart latency, width and edges of a divider run that the bench makes at the corner |
| reference buffer, TDC | transistors |
| logic | d_cosim through Verilator, behind kit standard cells |

It starts from preset codes with div leading by about 130 ps, writes the lock window converted to plus or minus 10 ps from a TDC sweep that it makes at the corner, and runs until 16 cycles after lock or to reference edge 160.

The `cycles` bench runs every block on transistors, started in lock, for ten reference cycles and then eight after a 40 ps phase step. It takes the band from DCO runs at the corner and then finds the DAC code in runs of the loop's own deck held open. Each such run holds one code through the dividers' release up to the first divider edge and reads the frequency after the release, and the runs go on until two adjacent codes bracket the target. The closed run makes the same writes with the preset between them, so its DAC holds the lower code until the modulator starts, and the reference is moved by the restart offset that the run at that code measured. The first compare's edge error is printed as `start_error_ps`, and a run whose start error exceeds 20 ps fails.

| figure | measured over |
|---|---|
| `count_error` | phase0 periods in every divider period from the first compare on, against N |
| `spur_dbc` | sideband at a multiple of 125 MHz of the lane 0 sampler-input edges over the ten cycles of lock |
| `dj_pp_ps` | peak-to-peak deviation of the same edges from an ideal clock at N times the reference |
| `wrong_sign` | cycles after the step whose DAC codes move against an edge error over 10 ps |
| `model_error_pct` | largest difference of the sampled model from the edge errors of the eight cycles after the step, as a share of the step |

The model starts at the step from the closed run's own state: its edge error, the two codes already on their way to the DAC, and the integrator and modulator residue that a replay of the RTL's filter arithmetic gives from the logic's readings (the replay must reproduce every DAC code of the run). It uses the TDC transfer swept at the corner from -60 to 60 ps, the modulator, and the oscillator's code at the target that the codes and edge errors of the ten cycles of lock give. Earlier runs are described in `failures/cycles-*.md`.

## Phase spacing and power

The `phases` bench runs the DCO deck of the `dco` bench (ring, bias, divbuf, the eight phase buffers and a lane load on every phase) at one band and code near 2.5 GHz for 23 ns, once for each of the 30 fixed-seed mismatch samples that signoff draws. The (band, code) are typ (8, 149), slow (14, 103) and fast (2, 150) from the dco bench's tables, and a run more than 5% from 2.5 GHz fails. No trim acts. Each lane's sampler input on every phase wire (s1 to s4 of `lane_load`) gives its rising crossings of half VDD from 20 ns on, six or seven cycles. A cycle runs from one edge of phase 0 to the next and must hold one edge of every other phase. The error of a pair is the time from phase k to phase k + 1 less one eighth of that cycle's period, with the pair 7 to 0 ending on the next edge of phase 0, so the eight errors of a cycle add to zero. Each pair's error is its mean over the cycles (`pheasant/phases.py`).

| figure | meaning |
|---|---|
| `spacing_error_ps` | largest magnitude of any pair's error at any sampler input, rising edges (row phase_spacing) |
| `spacing_worst_signed_ps`, `_lane`, `_pair` | that error with its sign, the lane (1 to 4 along the wire) and the pair (k for k to k + 1) |
| `spacing_spread_ps` | widest range of one pair's error over the cycles |
| `spacing_drift_ps` | largest change of a pair's mean error from the first half of the cycles to the second |
| `falling_spacing_error_ps` | the same largest error on the falling edges, which reset the StrongARM samplers and time nothing |
| `ghz` | frequency of phase 0 at lane 1 over the counted cycles |

Its runs at every corner and the cause of their miss are in `failures/phases-buffer-mismatch.md`. The edges are taken late because each phase buffer's coupling capacitors charge through about 100 kohm of rhigh. Without mismatch the errors fall under 0.25 ps by 6 ns, since all eight buffers move together, but with mismatch the worst pair of one typ sample still moved from 7.3 to 5.0 ps between 6.5 and 20 ns and by under 0.2 ps after that (30 ns run, schematic, 2026-12-22). A 10 ps largest step agreed with a 5 ps one within 0.1 ps, and a 20 ps step moved the errors by up to 0.5 ps. A sample takes about 25 CPU seconds.

The `lanes` bench checks that every sampler input receives every clock edge. It is defined in `crossings/pll_crossings.toml` with the row lane_edges and runs outside CI, at the sign-off corners and at the crossings of that file (slow_cold is slow process, passives and supplies at -40 C). It runs the same DCO deck with no mismatch. DCO holds at the corner place the band and code nearest 2.0, 2.5 and 2.75 GHz (without the dco bench's settling check, since each run checks its own frequency), and each point is then held for 80 ns. Only the last 24 ns are counted, ending one period before the run does so that the last edge has time to swing fully, because a phase buffer that loses its gain stops only after its coupling capacitors have settled. A rising edge counts when the input swings from below 20% to above 80% of VDD, and is timed at half VDD. Every interval between edges must hold one ring period (from the ring's own crossings in the same window): an interval of n periods, rounded, misses n - 1 edges, and one under half a period is an extra edge (`pheasant/lanes.py`). A run more than 1% from its target fails.

| figure | meaning |
|---|---|
| `wrong_edges` | missing and extra edges over the 32 sampler inputs and the three frequencies (row lane_edges) |
| `missing_<f>mhz`, `extra_<f>mhz` | the same at one frequency |
| `least_swing_<f>mhz_v` | smallest peak-to-peak swing of any sampler input over the counted window |
| `band_<f>mhz`, `code_<f>mhz`, `ghz_<f>mhz`, `periods_<f>mhz` | the point held, the ring's frequency and its periods in the window |

The `power` bench takes the band and the DAC code nearest 2.5 GHz from DCO runs at the corner, as the `cycles` bench does, and runs the loop's own deck held open at that whole code (every block on transistors, the package, the logic in d_cosim behind its standard-cell drives, and a lane load on every phase). The start holds the code through the dividers' release until the modulator takes over, and the bench averages each board supply's power over the two whole reference cycles before that (edges 7 to 9), when the dividers count and the TDC compares every divider edge. The DAC lines are checked to hold the code over that window (`pheasant/power.py`).

| figure | meaning |
|---|---|
| `vdd_mw` | VDD source at the board, logic estimate included |
| `vcc_mw` | VCC source at the board |
| `logic_mw` | the part of `vdd_mw` that the deck's logic current source draws |
| `total_mw` | `vdd_mw` plus `vcc_mw` (row power) |
| `ghz` | frequency of phase0 over the window |

The logic runs in d_cosim and draws nothing itself. The deck draws the plan's 13 pC a reference cycle from VDD after each reference edge (1.95 mW at 1.2 V and 125 MHz), which stands for the logic until the OpenROAD flow gives a gate-level figure. The standard cells that drive the band and DAC lines are transistors and are counted in `vdd_mw`. The power is held open, not closed in lock: the DAC code is the whole code nearest 2.5 GHz from the DCO runs, and the loop deck's ring runs a few tenths of a percent away from that, which `ghz` shows.

At typ the bench read 33.19 mW: 15.84 mW from VDD, of which 1.95 mW is the logic's estimate, and 17.35 mW from VCC, at band 8, code 149 and 2.4897 GHz (signoff sim 2026-12-22, commit aa040d1, schematic, 158 CPU seconds of which 28 in the DCO runs). The two averaged cycles agreed within 0.1%.
