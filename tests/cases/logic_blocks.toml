# Block parameters for the logic bench, one table a set. A DCO given by f_low_ghz,
# f_high_ghz and fine_range takes its band ratio and mid-code gain from them; the gain
# along the DAC runs from 0.5 to 1.4 of its mid-code value. tdc.range_ps is the lag at
# which the code saturates, tdc.resolve_ns the time after the later edge to a final code.

# First build, typed from the CI run of 2026-12-20 (signoff run in a clean clone):
# dco bench lowest and highest frequency and least fine range, tdc bench slope near
# zero, smaller of the two linear ranges, and resolve time, at each corner.
[typ]
note = "first build, dco and tdc benches at typ, CI run 2026-12-20"
dco = { f_low_ghz = 1.07, f_high_ghz = 5.52, fine_range = 0.237 }
tdc = { step_ps = 2.76, range_ps = 300.0, resolve_ns = 1.95 }

[slow]
note = "first build, dco and tdc benches at slow, CI run 2026-12-20"
dco = { f_low_ghz = 0.65, f_high_ghz = 3.35, fine_range = 0.224 }
tdc = { step_ps = 4.58, range_ps = 500.0, resolve_ns = 2.98 }

[fast]
note = "first build, dco and tdc benches at fast, CI run 2026-12-20"
dco = { f_low_ghz = 1.76, f_high_ghz = 9.42, fine_range = 0.287 }
tdc = { step_ps = 1.90, range_ps = 250.0, resolve_ns = 1.38 }

# Redesign targets of the plan: a 9% band step, 0.08% a code at mid-code, a 4 ps TDC
# step with radix-1.8 stages (137 steps either side). Slow and fast scale the ring's
# frequency by 0.61 and 1.64 (its RC spread) and take the TDC's step limits.
[target_typ]
note = "redesign target at typ"
dco = { f_mid_ghz = 1.25, band_ratio = 1.09, gain = 0.0008 }
tdc = { step_ps = 4.0, range_ps = 548.0, resolve_ns = 2.0 }

[target_slow]
note = "redesign target at slow"
dco = { f_mid_ghz = 0.7625, band_ratio = 1.09, gain = 0.0008 }
tdc = { step_ps = 5.5, range_ps = 753.0, resolve_ns = 3.0 }

[target_fast]
note = "redesign target at fast"
dco = { f_mid_ghz = 2.05, band_ratio = 1.09, gain = 0.0008 }
tdc = { step_ps = 3.0, range_ps = 411.0, resolve_ns = 1.4 }

# The fine range at its floor of 1.35 band steps (13.4% at a 9% step), 0.05% a code.
[target_narrow]
note = "redesign target at typ with the least fine range"
dco = { f_mid_ghz = 1.25, band_ratio = 1.09, gain = 0.0005 }
tdc = { step_ps = 4.0, range_ps = 548.0, resolve_ns = 2.0 }

# The first build's DCO at each corner with the TDC's decisions as the tdc bench measured
# them at that corner (tdc_transfer_*.csv, which name their runs).
[measured_typ]
note = "first build DCO at typ, TDC transfer measured at typ"
dco = { f_low_ghz = 1.07, f_high_ghz = 5.52, fine_range = 0.237 }
tdc = { table = "tdc_transfer_typ.csv" }

[measured_slow]
note = "first build DCO at slow, TDC transfer measured at slow"
dco = { f_low_ghz = 0.65, f_high_ghz = 3.35, fine_range = 0.224 }
tdc = { table = "tdc_transfer_slow.csv" }

[measured_fast]
note = "first build DCO at fast, TDC transfer measured at fast"
dco = { f_low_ghz = 1.76, f_high_ghz = 9.42, fine_range = 0.287 }
tdc = { table = "tdc_transfer_fast.csv" }
