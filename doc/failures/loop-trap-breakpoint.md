# loop: the closed run stalls with trap at the reference's falling edge at 71 ns

The closed run of the loop bench at typ stalls with trap at the same point in two runs: the CI run of 2026-12-21 (71 ns) and the run with the logic's drives on the die ground and the pin capacitance (signoff sim, 2026-12-21, schematic, loop-die-ground-bridges.md), which stopped at 71.031 ns with

    The temperature limiting function received NaN.
    doAnalyses: TRAN:  Timestep too small; time = 7.10314e-08, timestep = 1e-23: trouble with xtop.xphase7.xqn[0]

The held-open runs end at 68 ns and never reach that point.

## What we saw

71.03145 ns is a corner of the reference source's PWL, where its falling ramp starts, 3.9 ns after the end of the rising ramp of edge 8. In the cycles before, the logic's lines or another corner set a breakpoint inside the cycle, so the step that reached the falling ramp was cut short (1.0 to 7.5 ps). In the cycle of the stall nothing else set one. After the rising ramp ngspice took steps of 0.8, 1.6, 3.2 and 6.4 ps and then 486 steps of the largest step, 8 ps, and the last of them ended exactly on the corner. The first step after it gave a NaN in the self-heating of an HBT of phase buffer 7, and every shorter retry failed in the same way. Nothing in the saved waves (supplies, phase0, ref, div, DAC lines) moved out of the ordinary before the stall.

We have not found why an exact hit of a corner leads to the NaN, and we read it as solver trouble rather than a fault of the circuit. The same corner comes 3.9 ns after every rising ramp, so any quiet cycle can meet it.

## Run
The reference's ramps are now 96 ps instead of 100 ps, so the falling ramp's corner lies half a step off that grid. Their midpoints, and so the reference's edges at half VDD, do not move. A development run of the closed deck with 96 ps ramps (trap, the shunt, the preset code 149.744 and the reference step of -918.55 ps from the trap held-open runs of the bench's run of 2026-12-21) went past 71 ns.
