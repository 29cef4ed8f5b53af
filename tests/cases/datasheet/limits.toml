# made-up limits for tests/test_datasheet.py
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ff"

[[spec]]
name = "band_low"
figure = "line.band_min_ps"
max = 198
unit = "ps"
about = "shortest delay of the fastest band (made up)"

[[spec]]
name = "band_high"
figure = "line.band_max_ps"
min = 328
unit = "ps"
about = "longest delay of the slowest band (made up)"

[[spec]]
name = "cold_lock"
figure = "model.cold_lock_us"
max = 2.5
unit = "us"
about = "cold lock on the model (made up)"

[[spec]]
name = "standby_return"
figure = "model.wake_settle_ns"
max = 100
unit = "ns"
about = "wake on the model (made up)"

[[spec]]
name = "model_agreement"
figure = "loop.step_err_pct"
max = 20
unit = "%"
about = "model against transistors (made up)"

[[spec]]
name = "random_jitter"
figure = "noise.rj_rms_ps"
max = 0.3
unit = "ps"
stretch = true
about = "random jitter (made up)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "logic bench failures (made up)"
