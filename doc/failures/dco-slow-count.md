# DCO: too few counted cycles at the slow corner

The first slow run of the dco bench with the lighter ring stage stopped at band 0, code 0, with only 9 settled edges after 5.1 ns. The smaller start-up kick (the last 10% of VCC instead of the whole ramp) lets the slow ring take about 3 ns to reach its full swing, and the bench counts only from two cycles after that. The run length had no allowance for it.

We now run each point for 4 more estimated cycles, so a slow start still leaves at least 10 cycles to count. This costs about 20% more simulated time per point.
