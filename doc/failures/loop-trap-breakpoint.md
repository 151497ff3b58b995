# loop: the closed run stalled with trap at the reference's falling corner at 71 ns

The closed run of the loop bench at typ stalls with trap at the same point in two runs: the CI run of 2026-12-21 (71 ns) and the run with the logic's drives on the die ground and the pin capacitance (signoff sim, 2026-12-21, schematic, loop-die-ground-bridges.md), which stopped at 71.031 ns with

    The temperature limiting function received NaN.
    doAnalyses: TRAN:  Timestep too small; time = 7.10314e-08, timestep = 1e-23: trouble with xtop.xphase7.xqn[0]

The held-open runs end at 68 ns and never reach that point.

## What we saw

71.03145 ns is a corner of the reference source's PWL, where its falling ramp starts, 3.9 ns after the end of the rising ramp of edge 8. In the cycles before, the logic's lines or another corner set a breakpoint inside the cycle, so the step that reached the falling ramp was cut short (1.0 to 7.5 ps). In the cycle of the stall nothing else set one. After the rising ramp ngspice took steps of 0.8, 1.6, 3.2 and 6.4 ps and then 486 steps of the largest step, 8 ps, and the last of them ended exactly on the corner. The first step after it gave a NaN in the self-heating of an HBT of phase buffer 7, and every shorter retry failed in the same way. Nothing in the saved waves (supplies, phase0, ref, div, DAC lines) moved out of the ordinary before the stall.

We have not found why an exact hit of a corner leads to the NaN, and we read it as solver trouble rather than a fault of the circuit. The same corner comes 3.9 ns after every rising ramp, so any quiet cycle can meet it.

## Run
The reference's ramps are now 96 ps instead of 100 ps, so the falling ramp's corner lies half a step off that grid. Their midpoints, and so the reference's edges at half VDD, do not move. A development run of the closed deck with 96 ps ramps (trap, the shunt, the preset code 149.744 and the reference step of -918.55 ps from the trap held-open runs of the bench's run of 2026-12-21) went past 71 ns.

The held-open deck at code 152 with 96 ps ramps (development run, trap) read 2.50402 GHz and a restart offset of -1067.1 ps, against 2.50406 GHz and -1068.5 ps with 100 ps ramps, so the preset moves by 0.02 codes and the start by 1.4 ps.

That run went through all 50 reference cycles with trap, in 2669 CPU seconds and 45 minutes of wall time on a shared machine. It started at -124.7 ps, came within 10 ps after 15 closed cycles and held the last 16 of 44 closed cycles between -7.7 and -2.8 ps: lock_error_ps 7.67, freq_error_ppm 6.87, trend 0.055 ps a cycle (0.390 before), mean shift 1.93 ps, count_error 0, phase0_error_ppm -1.5, 29 cycles inside plus or minus 10 ps at the end, lock not asserted. The DAC code sat at 149 with a 150 every seven cycles. Lock cannot rise within such a run after a preset start, because the logic needs 16 cycles inside twice its window in the high gear and then 64 in the low gear.

The same transient cut at edges 48, 46, 44, 42 and 40 gives the same 7.67 ps, with 0.6, 9.0, 15.2, 4.7 and 7.2 ppm and no count error. The bench now ends at edge 42 (36 closed cycles), which takes about 16% less CPU than edge 50. This figure comes from the development run and not yet from the bench through signoff sim.
