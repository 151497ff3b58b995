# loop: breakpoints for finer steps made the last cycles ten times slower

The loop bench was meant to run at 50 steps a DCO cycle while settling and at 200 for the last 10 reference cycles. ngspice keeps one maximum step for a whole transient, so the finer stretch was forced with a pulse source whose corners put a breakpoint every 2 ps (1/200 of a 2.5 GHz cycle).

After each breakpoint ngspice cuts the next step to a tenth of the breakpoint spacing, so the fine stretch took about ten times the planned number of steps. In the typ run the coarse part advanced about 12 ns of simulated time a minute and the fine part about 1 ns a minute, which would have put the whole run near 110 minutes.

The bench now keeps 50 steps a DCO cycle for the whole run and measures the last 16 reference cycles from those steps. Edge times come from linear interpolation between time points 8 ps apart. The 200-step stretch is not run.
