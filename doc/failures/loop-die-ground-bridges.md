# loop: the logic's drives rang the die against the board

The CI run of the loop bench at typ (signoff sim, 2026-12-21, schematic) stalled in the closed run with trap at 71 ns, with "timestep too small" on an HBT, and the bench took the closed run again with Gear. It printed:

band=8, dco_code=148.95, preset_code=149.77, closed_gear=1, kdco_mhz_per_code=1.8155, open_vdd_ripple_mv=86.4, open_vcc_ripple_mv=85.7, open_vss_ripple_mv=85.6, open_vdd_die_ripple_mv=19.5, open_vcc_die_ripple_mv=7.8, open_period_min_ps=397.3, open_period_max_ps=402.3, open_restart_offset_ps=-1065.5, initial_error_ps=-20.4, cycles_closed=44, lock_error_ps=51.07, freq_error_ppm=144.52, freq_error_signed_ppm=-144.52, trend_ps_per_cycle=-1.156, trend_before_ps_per_cycle=-0.05, mean_shift_ps=-29.24, count_error=1, phase0_error_ppm=3507.2, cycles_inside_window=0, lock_asserted=0, preset_cpu_s=709, loop_cpu_s=3411, cpu_s=4120, wall_s=3814

Why the Gear run did not settle is in loop-gear-preset.md, and the trap stall in loop-trap-breakpoint.md. This note covers the die's bounce against the board and the count.

## What we saw

The three rails of the die (VDD, VCC and the die ground) moved together against the board by 86 mV in the held-open run, while VDD - VSS moved by only 19.5 mV (doc/supply_ripple.md). The held-open run at code 152, rerun with trap and the shunt, shows where it comes from. When the logic's output lines switch, about 130 ps after a reference edge, the die ground jumps by 90 mV within one time step of 60 fs and then rings near 21 GHz. With trap the ringing measured 145 mV peak to peak over the next 0.25 ns, 83 mV over the 0.5 ns after that and 25 mV in the next nanosecond. With Gear it fell to 6 mV within 0.25 ns.

In the Gear closed run the die jumped by 50 mV in 43 fs at 379.31 ns, as the DAC lines switched from code 153 to 152. phase0 was falling through 0.57 V at that point, and the jump lifted it back over the half-VDD threshold, so the count saw one rising edge too many. That edge is the phase0 period counted off in the last 16 cycles (count_error = 1, phase0_error_ppm = 3507). The divider counted its 20 periods in every cycle.

## Cause

The d_cosim bridges drive the logic's lines against node 0, the board, and each line goes into the gate of a kit inverter that sits on the die's rails. The gates of the 27 drives tied the die to the board through about 0.17 pF (what 21 GHz implies with 0.33 nH), and the die reached the board through the three package wires in parallel (0.33 nH, 0.067 ohm). That loop rings near 21 GHz, five or six time steps a period at the bench's largest step of 8 ps, and every switching line kicked it. Trap integration adds no damping of its own, so each kick left about 2 ns of ringing that moved the die against the reference source on the board. Gear damps it within a few periods, but with a jump at each kick. We first took this ringing for the cause of the trap stall as well, but the closed run with the fix below stalled with trap at the same point (loop-trap-breakpoint.md).

## Fix

The logic sits on the die, so its drives now sit on the die ground too. Each bridge drives a unity VCVS that copies the level onto the die ground, and the kit inverter takes its input from there (pheasant/logic_deck.py). The VCVS is part of the logic's stand-in, as the bridge is, and does not stand between two analog blocks.

With no other path than the wires between the die and the board, the held-open run at code 152 with Gear then stopped at the first DAC load (44.23 ns) on a singular matrix and a time step too small at the bias cell's HBT. Each rail's pin now has 0.5 pF to the board, for the die end of its lead and pad (pheasant/closed_loop.py). With 1.5 pF on 0.33 nH the die's common mode should ring near 7 GHz, and nothing on the die kicks it but the reference's own return current. The Gear run of the held-open deck with the pin capacitance went past the first DAC load and on to 57 ns before we stopped it to free its core.

Development runs of the held-open deck at band 8, code 152 (typ, schematic, 2026-12-21, trap and the shunt) read:

| deck | die ground against the board, cycle of the release | next cycle | frequency at code 152 | CPU |
|---|---|---|---|---|
| before | 85.5 mV | 11.3 mV | 2.50406 GHz | 445 s |
| drives on the die ground | 21.0 mV | 20.9 mV | 2.50407 GHz | 505 s |
| drives on the die ground and pin capacitance | 9.0 mV | 9.2 mV | 2.50406 GHz | 485 s |

VDD - VSS (19.5 mV) and VCC - VSS (7.8 mV) did not change, and neither did the ring's frequency. The CPU figures come from a machine shared with other runs, so they differ by more than the change of the deck.
