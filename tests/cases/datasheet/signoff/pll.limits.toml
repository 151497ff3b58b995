kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "range_low"
figure = "dco.f_low_ghz"
max = 2.0
unit = "GHz"
about = "lowest output frequency (transistors)"

[[spec]]
name = "range_high"
figure = "dco.f_high_ghz"
min = 2.75
unit = "GHz"
about = "highest output frequency (transistors)"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 15
unit = "us"
about = "lock from cold start (model)"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
max = 8
unit = "ps"
corners = ["slow"]
reason = "stated at the slow corner only"
about = "integrated jitter (model estimate)"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_rms_ps"
max = 6
unit = "ps"
stretch = true
corners = ["slow"]
reason = "stated at the slow corner only"
about = "stretch goal for the integrated jitter (model estimate)"

[[spec]]
name = "phase_spacing"
figure = "phases.spacing_error_ps"
max = 3.5
unit = "ps"
about = "phase spacing error under mismatch (transistors)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["typ"]
reason = "the logic bench has no corners"
about = "failed checks of the logic bench"
