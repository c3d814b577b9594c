# two made-up crossings and a few rows for tests/test_crossings.py
[[corner]]
name = "cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 1.14
temp = 105

[[spec]]
name = "spur"
figure = "pfdcp.spur_dbc"
max = -40
unit = "dBc"

[[spec]]
name = "spur_stretch"
figure = "pfdcp.spur_dbc"
max = -45
unit = "dBc"
stretch = true

[[spec]]
name = "spe"
figure = "pfdcp.spe_ps"
max = 30
unit = "ps"

[[spec]]
name = "spe_mismatch"
figure = "pfdcp.spe_ps"
max = 30
unit = "ps"
samples = 20

[[spec]]
name = "force_settle"
figure = "force.force_settle_ns"
max = 300
unit = "ns"

[[spec]]
name = "mc_settle"
figure = "div.mc_settle_ps"
max = 450
unit = "ps"

[[spec]]
name = "widedet_lock"
figure = "widedet.widedet_lock_wide"
max = 0
