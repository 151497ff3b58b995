# Loop logic in the stock OpenROAD flow

We take the loop logic (`rtl/`, top `pll_logic`) through the kit's stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform ihp-sg13g2) with `flow/config.mk`. `flow/run.sh FOLDER [TARGET]` runs the flow in a folder of its own, and the `flow` bench (`benches/flow.py`) runs it to `finish`, times the routed design with `flow/report.tcl` and prints the figures.

## Synthesis

- The RTL is read by the slang frontend, with `rtl/` on the include path for `tdc_weights.svh`, and flattened.
- Multipliers are Booth-coded (`-booth`) and the flow's area script maps to the cells (ABC_AREA).
- Yosys's own ABC pass inside `synth` is skipped (`-noabc`), because it did not end on the sequencer's multipliers (`failures/flow-synthesis-abc.md`).

## Floorplan and routing

| setting | value | reason |
|---|---|---|
| core utilisation | 45% | room for repair buffers and routing on four layers |
| placement density | 0.65 | platform default |
| core margin | 17.5 um | platform default, room for the core ring |
| routing layers | Metal2 to Metal5 | platform default |
| tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | on the cells' grid |
| global routing adjustment | 0.3 on every layer | with the tracks, a third of the routing time |
| clock tree leaves | at most 8 a cluster | the Liberty fanout limit of 8 binds the tree too |
| clock buffer distance | 100 um | a root that spans the core needs repeaters |
| fill | sg13g2_fill_1 and sg13g2_fill_2 | no decap cells |

The pins are placed by the flow. The power grid is the platform's.

## Constraints

`flow/constraint.sdc` is read by the flow, and again after the clock tree with the clocks propagated (`flow/post_cts.tcl`), and by the report script.

| item | constraint | source |
|---|---|---|
| ref_clk | 8.0 ns | 125 MHz reference |
| div | 4.0 ns | 4.0 GHz at fast over the least ratio of 16 |
| q, done, setup | 3.19 ns after the rising reference edge | tdc bench resolve time at slow (CI run of 25b8c57); typ 2.11 and fast 1.57 ns |
| q, done, hold | 1.00 ns after the falling reference edge | tdc bench hold time at fast (CI run of 25b8c57); typ 1.37 and slow 1.93 ns |
| rst_n, reg_we, reg_addr, reg_wdata | 2.0 ns late, 0.0 ns early | placeholder, no block drives them yet |
| every output | 2.0 ns late, 0.0 ns early | placeholder |
| Gray count, div to ref_clk | at most 4.0 ns without clock latency, no hold check | one bit changes a div edge and is sampled twice |
| div_rst, ref_clk to the counter's clear | at most 4.0 ns without clock latency, no hold check | div_rst holds the divider, so no div edge meets its change |
| derate | 0.95 early, 1.05 late | every cell and net |

The logic captures the TDC code on the falling edge after reference edge n (`rtl/README.md`). The code is final 3.19 ns after the rising edge at slow, so the setup bound launches on the rising edge and has half a period. The code holds at least 1.00 ns past the falling edge, so the hold bound launches on the falling edge itself.

## Timing repair

- The flow repairs the slow and fast corners together (CORNERS), with 0.05 ns of setup and hold margin.
- The stock repair after the clock tree is skipped. `flow/post_cts.tcl` reads the constraints again with the tree built and then repairs and legalises.
- Repair works on the worst 5% of the failing endpoints (TNS_END_PERCENT) and skips its last pass, since the sequencer's paths miss by over 10 ns at slow.

## Figures

`flow/report.tcl` loads the final database with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, reads the committed constraints with the clocks propagated and the flow's extracted parasitics (OpenRCX, one nominal set of rules for both corners), and prints the worst setup and hold slack of each corner. The bench prints the worse of the two at each corner as `slack_slow_ns` and `slack_fast_ns`, and the violations that the detailed router's final report lists as `route_violations`.

## Results

The first run of the bench (`signoff sim signoff/pll.toml flow --corner typ`, 2026-12-22, commit 7c922fe, one thread, on a shared machine) was stopped by its 90-minute limit in the third pass of detailed routing, so it printed no figures. These come from the flow's own logs and from a timing run of the globally routed database outside the bench after the stop, with the libraries, constraints and slack commands of `flow/report.tcl` and global routing parasitics in place of the extracted ones. CPU is user plus system time of each stage.

| stage | CPU s | result |
|---|---|---|
| synthesis | 37 | 34,410 cells, 384,853 um2, of which 1,127 flip-flops and about 6,900 buffers from mapping |
| floorplan | 67 | 398,604 um2 of cells at 47% utilisation, after 1,108 tie cells and the first repair |
| placement | 184 | |
| clock tree and repair | 302 | 1,108 ref_clk sinks and 19 div sinks; hold met after 81 buffers |
| global routing and repair | 699 | no overflow; 301 s of it in pin access |
| detailed routing, stopped | about 4,050 | pin access 339 s; 8,987 violations after the first pass (1,424 s) and 4,357 after the second (1,346 s), mostly Metal2 shorts and spacing |

The globally routed design has 38,928 cells (tie cells, clock and repair buffers included) with 410,818 um2 of cell area in a core of 924.5 by 922.3 um. A copy of `flow/report.tcl` with global routing parasitics in place of the SPEF ran on that database, and the bench's parser read its output.

| figure | slow | fast |
|---|---|---|
| worst setup slack | -14.04 ns | -1.18 ns |
| worst hold slack | 0.37 ns | 0.06 ns |

Setup misses at both corners on the sequencer's, the filter's and the trim's arithmetic (`failures/flow-setup-slow.md`). The flow took about 5,300 CPU seconds before the stop, against about 700 for the flow in the plan's CI budget, and detailed routing had not converged. Both follow from the logic's size, so the RTL fix comes first, and the run time is to be measured again after it. Until then the bench's configuration is `flow/pll_flow.toml`, which `make logic` runs and `make test` does not, so CI does not run the flow.
