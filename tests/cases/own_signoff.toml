# Signoff configuration with own corners and rows (tests/test_own_rows.py, tests/test_corners.py).
include = "signoff/vco.limits.toml"

[[corner]]
name = "ss_lowrc"
process = "ss"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_highrc"
process = "ff"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[spec]]
name = "own_linearity"           # mirrors linearity
figure = "tune.linearity_pct"
max = 2
unit = "%"
cell = "vco"
corners = ["ss_lowrc", "ff_highrc"]
reason = "crossings of process with R and C, which the specification's ranges allow"
at = {temp = [-40, 85]}

[[spec]]
name = "own_supply_shift"        # mirrors supply_shift
figure = "supply.shift_pct"
max = 3
unit = "%"
cell = "vco"
corners = ["ss_lowrc", "ff_highrc"]
reason = "crossings of process with R and C, which the specification's ranges allow"
at = {temp = [-40, 85]}

[[spec]]
name = "own_startup"
figure = "startup.t_start_us"
max = 200
unit = "us"
cell = "vco"
corners = ["ss_lowrc"]
reason = "crossings of process with R and C, which the specification's ranges allow"
at = {temp = [-40, 125]}
