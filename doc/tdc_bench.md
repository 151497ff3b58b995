# TDC bench

The tdc bench (benches/tdc.py) drives spice/tdc.sp with ref and div through 100 ohm from PWL sources with 50 ps edges, loads each output with a kit inverter, and reads the ports at the logic's capture, 4 ns after the ref edge. The logic's reading is the weighted sum of rtl/tdc_weights.svh plus its direction constant, with the done rule. Each cycle is 8 ns.

## Runs

The main transient is split into two runs of about 56 cycles for two workers (PHEASANT_WORKERS, one by default). The first holds a warm cycle, the stage cycles, the sign cases and part of the sweep, and the second a warm cycle and the rest of the sweep in a fixed random order.

- Stage cycles: twelve lags within plus and minus 9 ps, each once after a cycle of the other sign and once after one of its own sign. The first of each is also a point of the 1 ps sweep.
- Sign cases: plus and minus 0.8, 3.5 and 3.9 ns (plus 3.9 twice, as in a steady loop) with div 0.3 ns and 0.48 ns wide, the counter's narrowest and widest pulses.
- Reference run: the first twelve cycles again (a warm cycle, a primer and ten stage cycles) at a largest step of 1 ps in the windows.
- Range search: both range edges are bracketed between 40 ps, which the sweep shows unsaturated, and 1500 ps, which the first search run checks saturated. Each run probes three magnitudes a side and keeps the quarter of the bracket where the reading first saturates, until the bracket is under 2 ps.

The time step is small only from 50 ps before the earlier edge to 3.5 ns after ref, which covers the binary TDC's last stages at slow (up to 3.2 ns after ref). There two RC pairs apart from the circuit, driven in quadrature by B sources, hold the step near 2.8 ps by truncation error, and elsewhere the step is at most 25 ps. The bench prints the largest step it saw in a window. Why breakpoints were not used, and what the step moves, is in failures/tdc-bench-cost.md.

## Figures

| figure | definition |
|---|---|
| step_ps | twice the least-squares half step of the reading over the 81 sweep points |
| nonmonotonic | decreases of the reading along increasing lag in the sweep |
| flat_ps | widest span of lag with one reading; a run of equal readings reaches halfway to its neighbours, so n points on the 1 ps grid count as n ps |
| jump_zero_ps | reading at the smallest lag that reads positive less the reading at the largest lag that reads negative, times the fitted half step; a converter with no gap reads one step |
| dependence_ps | largest difference, over stages and their own decision, between the mean step after a decision of 1 and after a decision of 0 of the stage before |
| range_neg_ps, range_pos_ps | middle of the final bracket where the reading reaches its lowest or highest value |
| wrong_signs | sign cases whose reading at capture has the other sign |
| resolve_ns | latest output edge after the later input edge, over the sweep |
| hold_ns | least time from capture to the next output edge, over the sweep |
| converged_ps | largest move of a stage residue between the bench's step and the 1 ps run over ten stage cycles, down each cycle to the first decision that differs; row tdc_time_step holds it under 0.2 ps |
| cpu_s | CPU seconds of every ngspice run and of the bench itself |

A stage's residue is t(d) - t(r) at its compare inputs at VDD/2, positive when div lags. Its step is the magnitude of the change from its input residue to the next stage's. The stage table goes to stderr and tdc_stages.txt, and tdc_steps.csv holds each stage's mean step after a decision of 1 and of 0, their difference and the dependence.

## Weights

`python3 scripts/tdc_weights.py RUN/tdc_steps.csv` writes rtl/tdc_weights.svh from a run at typ. The finest mean step is the unit (two half steps). A compare's weight is the mean of its two steps in half steps, rounded, the last compare weighs one half step, and TDC_OFFSET is the sum of the stages' direction differences in half steps, which the logic adds to every resolved reading. The weights in the tree come from the stage steps of the release-gate TDC at typ (doc/tdc.md).

## Mismatch

`make tdc-mismatch` runs the 1 ps sweep at typ with the kit's mismatch section for the low-voltage devices (mos_tt_mismatch in cornerMOSlv.lib) and seeds 7100 to 7129, and writes the widest flat, reversals, step and zero step of each sample to build/tdc_mismatch/tdc_mismatch.csv. A sample of the binary TDC costs about 9 CPU minutes.

## Runs of the binary TDC

The bench ran on the first build's binary TDC through `signoff sim` on 2026-12-21 (schematic, two workers, shared machine), at typ on commit f84e52d and at slow on commit 97e80e8, with the binary TDC's fitted weights and TDC_OFFSET 0.

| figure | typ | slow | row |
|---|---|---|---|
| step_ps | 2.64 | 4.63 | under 6 |
| range_neg_ps / range_pos_ps | 357.2 / 341.6 | 522.6 / 502.7 | over 250 |
| nonmonotonic | 4 | 1 | 0 |
| flat_ps | 12.0 | 13.0 | under 6 |
| jump_zero_ps | 26.4 | 13.9 | under 6 |
| dependence_ps | 4.65 | 0.15 | under 0.5 |
| wrong_signs | 0 | 0 | 0 |
| resolve_ns | 2.11 | 3.19 | under 3 |
| hold_ns | 1.37 | 1.93 | |
| converged_ps (split decisions) | 0.159 (0) | 0.159 (0) | under 0.2 |
| largest step in a window (ps) | 2.87 | 2.87 | |
| cpu_s | 1154 | 1265 | 300 a corner in the plan |

The binary TDC's stage 3 never decided 0 in the stage cycles at either corner, so its steps cannot give a weight set, and scripts/tdc_weights.py refuses its step file. Its dependence is measurable only at stage 3 (typ) and stage 2 (slow). The sign case of a steady +3.9 ns lag with div 0.48 ns wide read +1 with the sign compare low at typ, which counts as the right sign.

## First run of the nine-compare TDC

At typ on the nine-compare TDC with its provisional weights (`signoff sim`, 2026-12-22, bench code of commit b778de5, schematic, two workers) the bench printed its figures and then failed, because 96 stage edges, those of stages 1 and 0 in every stage cycle, came 3.2 to 3.6 ns after ref, past the window of small steps. The figures are therefore not converged in the last two stages.

| figure | typ |
|---|---|
| step_ps | 2.92 |
| range_neg_ps / range_pos_ps | 297.4 / 267.4 |
| nonmonotonic | 11 |
| flat_ps | 12.0 |
| jump_zero_ps | 38.0 |
| dependence_ps | 1.51 (stage 6) |
| wrong_signs | 3 (-3.5 ns with div 0.3 ns, -3.9 and -3.5 ns with div 0.48 ns) |
| resolve_ns | 3.90 |
| hold_ns | 3.96 |
| converged_ps | 2.30, from the late stages |
| cpu_s | 2631 |

The sign stage stepped 138.4 ps after a decision of 1 and 105.0 ps after a 0, and the vernier stages 9.8, 9.8 and 11.8 ps after a 1 against 1.5, 1.0 and 0.7 ps after a 0, as the late vernier selects predict (failures/tdc-late-vernier-select.md). The last compare left the low side at -179, two half steps short of full scale, so the range search takes the reading at its outer end as the saturated value.
