include = "signoff/txpll.limits.toml"

[[cell]]
name = "vco"
schematic = "cells/vco.spice"
layout = "build/layout/vco.gds"
extracted = "build/layout/vco.spice"

[[cell]]
name = "c2c"
schematic = "build/netlist/c2c.spice"

[[cell]]
name = "cp"
schematic = "build/netlist/cp.spice"

[[bench]]
name = "ring"
command = "python3 -m benches.ring"
cell = ["vco", "c2c"]

[[bench]]
name = "quad"
command = "python3 -m benches.quad"
cell = ["vco", "c2c"]

[[bench]]
name = "supply"
command = "python3 -m benches.supply"
cell = ["vco"]

[[bench]]
name = "model"
command = "python3 -m benches.model"
cell = ["vco", "c2c", "cp"]

[[bench]]
name = "loop"
command = "python3 -m benches.model --loop"
cell = ["vco", "c2c", "cp"]

[[bench]]
name = "pump"
deck = "benches/pump.sp"
cell = ["cp"]

[[bench]]
name = "logic"
command = "python3 -m benches.logic"
no_corners = "an RTL simulation"

[[spec]]
name = "pump_current"
figure = "pump.icp_spread_pct"
max = 10
unit = "%"

[[spec]]
name = "drawn_top"
figure = "ring.fcov_hi_mhz"
min = 600
unit = "MHz"
