# a small tsuqa configuration, for tests/test_datasheet.py
include = "signoff/tsuqa.limits.toml"

[library]
cells = ["cp", "qdiv"]
schematic = "ip/{cell}.sp"

[[cell]]
name = "qdiv"
layout = "build/gds/qdiv.gds"

[[bench]]
name = "loop"
cell = ["cp", "qdiv"]
command = "true"

[[bench]]
name = "model"
cell = ["cp", "qdiv"]
command = "true"

[[bench]]
name = "qdiv"
cell = ["qdiv"]
command = "true"

[[bench]]
name = "flow"
no_corners = "the flow times the logic at the kit's slow and fast Liberty corners"
command = "true"

[[spec]]
name = "first_charge"
figure = "loop.first_charge_ratio"
min = 0.85
max = 1.15

[[spec]]
name = "icp_seen"
figure = "loop.icp_seen_err_pct"
max = 15
unit = "%"
