# rows of a synthetic configuration for tests/test_margins.py: one bound below, one above, both, a stretch
# row and a row that no run measures
[[spec]]
name = "band_low"
figure = "vco.f_low_ghz"
max = 3.6
unit = "GHz"

[[spec]]
name = "band_high"
figure = "vco.f_high_ghz"
min = 4.4
unit = "GHz"

[[spec]]
name = "jitter"
figure = "blocks.jitter_rms_ps"
max = 4.0
unit = "ps rms"

[[spec]]
name = "jitter_stretch"
figure = "blocks.jitter_rms_ps"
max = 1.8
unit = "ps rms"
stretch = true

[[spec]]
name = "phase_margin"
figure = "blocks.phase_margin_deg"
min = 55
unit = "deg"

[[spec]]
name = "lock_window"
figure = "lockdet.window_up_ps"
min = 40
max = 80
unit = "ps"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
