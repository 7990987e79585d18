kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a small case for the datasheet's tests"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 105

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "range_low"
figure = "ring.fcov_lo_mhz"
max = 500
unit = "MHz"

[[spec]]
name = "range_high"
figure = "ring.fcov_hi_mhz"
min = 600
unit = "MHz"

[[spec]]
name = "ring_starts_mismatch"
figure = "quad.start_ok"
min = 1
samples = 3

[[spec]]
name = "quadrature_error"
figure = "quad.quad_err_deg"
min = -4
max = 4
samples = 3
statistic = "3sigma"
stretch = true
unit = "deg"

[[spec]]
name = "reference_spur"
figure = "spur.ref_spur_dbc"
max = -32
unit = "dBc"

[[spec]]
name = "supply_jitter"
figure = "supply.sij_pp_ps"
max = 30
unit = "ps"

[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.5
max = 3
unit = "MHz"

[[spec]]
name = "lock_time"
figure = "model.lock_us"
max = 20
unit = "us"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 14
unit = "mW"
corners = ["tt"]
reason = "stated at the typical corner"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "an RTL simulation"
