# Divider: a third of the bench's time points went to the ring stand-in's corners

The divider bench drives divbuf from two pulse sources that stand in for the ring nodes, with edges of a fifth of the input period. The transient's step limit is a 40th of the input period. At typ the 2.0 GHz run of 114.4 ns took 12,133 time points and the 2.75 GHz run 13,183, where the step limit alone gives 9,152 and 9,992 (`signoff sim`, typ, 2026-12-21, schematic, before the change below).

A pulse source sets a breakpoint at each of its four corners in every cycle. At a breakpoint ngspice falls back to first order and cuts the next step to a tenth, and the step then takes several points to grow back to the limit. That cost about a third more time points than the limit alone.

The stand-ins are now B sources that draw the same trapezoid from the time, so they set no breakpoints. A parameter in braces is pasted into a B source as text, so each level is put in parentheses; without them the first attempt swung the node below its low level instead of above it. The 2.0 GHz run at typ then took 9,400 time points and the 2.75 GHz run 10,210, 23% fewer. Every release counted as before, the first edges after the releases moved by under 1 ps, the pulse widths by under 0.5 ps, and the largest sg13_lv voltage read 1.5739 V against 1.574 V.

At fast the 2.75 GHz run had stopped with a time step too small after a release and was run again with Gear integration every time (div-div2-timestep-stall.md). Without the breakpoints it ran through with trapezoidal integration. The bench keeps the Gear rerun for a run that still stalls. On one worker (`signoff sim`, 2026-12-21) the bench took 355 CPU seconds at typ against 419 before, 370 at slow against 376 and 653 at fast against 1050. The slow run before the change ran while fewer other runs shared the machine (load average near 6 against 8 to 9 for the others), so its CPU a time point was lower. It counted every release as before and left the same 10 pulses at 4.0 GHz too narrow. The largest sg13_lv voltage read 1.6649 V against 1.6618 V from the Gear run, the first edges moved by at most 1 ps and the widths by at most 1 ps.

We also tried the KLU solver, which saves about 15% in the DCO deck. With KLU the divider deck's operating point failed (dynamic gmin stepping failed, then a singular matrix at a PSP noise node in the TDC), so the deck keeps the default solver.
