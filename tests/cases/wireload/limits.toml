# made-up limits for tests/test_wireload.py

[[spec]]
name = "band_low"
figure = "line.band_min_ps"
max = 198
unit = "ps"

[[spec]]
name = "band_high"
figure = "line.band_max_ps"
min = 328
unit = "ps"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0

[[spec]]
name = "random_jitter"
figure = "noise.rj_rms_ps"
max = 0.3
unit = "ps"
stretch = true

[[spec]]
name = "flow_routed"
figure = "flow.route_violations"
max = 0
