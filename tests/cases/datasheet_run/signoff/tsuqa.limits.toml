# a few rows of the tsuqa limits, for tests/test_datasheet.py
kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "lock_corners"
figure = "loop.lock_err_ps"
max = 30
unit = "ps"

[[spec]]
name = "lock_early"
figure = "loop.lock_early_err_ps"
max = 30
unit = "ps"

[[spec]]
name = "lock_start"
figure = "loop.start_err_ps"
min = 100
unit = "ps"

[[spec]]
name = "lock_early_start"
figure = "loop.early_start_lead_ps"
min = 100
unit = "ps"

[[spec]]
name = "bw_low"
figure = "model.bw_min_mhz"
min = 3
unit = "MHz"

[[spec]]
name = "rj_stretch"
figure = "model.rj_ps"
max = 1.2
unit = "ps"
stretch = true

[[spec]]
name = "quad_duty"
figure = "qdiv.duty_pct"
min = 47
max = 53
unit = "%"
samples = 30

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
