# Synthesis of the logic did not end in the stock flow

The first `make finish` of the logic in the stock OpenROAD flow stopped in synthesis after a yosys-abc pass had taken 8 min 11 s of CPU without ending. The pass is the one inside Yosys's own `synth` script, which maps the whole flattened logic with ABC's default script before the flow's own mapping to the kit's cells. Its SAT sweeping does not end on the sequencer's cascaded multipliers (the local gain and the curve residual, up to 29 by 9 bits behind 21 by 10 bits).

We took the sequencer alone after `techmap` and mapped it in two ways (2026-12-22, Yosys 0.69). Yosys's plain `abc` had not finished after 300 s when it was stopped. The flow's area script (`abc_area.script`, `strash; dch; map`) mapped the same module to the kit's typical Liberty in 8 s of wall time.

The flow now passes `-noabc` to `synth` (SYNTH_ARGS), so only the flow's own mapping runs ABC, with Booth multipliers (`-booth`) and the area script (ABC_AREA). Synthesis then takes about 36 s of CPU. The RTL is unchanged.
