# CI: the dco bench ran into its 30-minute limit

In the CI run of 2026-12-20 on this machine the dco bench took 29.5 minutes at slow and at fast (51 DCO transients on two workers, about 3200 CPU seconds each) against a bench limit of 30 minutes, while the loop, the TDC and the divider benches shared the cores. The next CI run of the same commit failed its spec check: the report shows three more failed items than the run here, which fits the three dco rows (range_low, range_high, band_overlap) lost to a time-out; that run's full report was not available to read.

The limit in signoff/pll.toml is a guard against a hung simulator, not a figure of the design, so it now stands at 50 minutes, which leaves room for a more loaded machine. The bench's work is unchanged.
