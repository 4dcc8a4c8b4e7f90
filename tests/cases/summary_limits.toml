# ---------------------------------------------------------------------------
#  summary_limits.toml : three rows for the corner summary's tests
# ---------------------------------------------------------------------------
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.08
temp    = 85

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40

[[spec]]
name   = "tuning_range"
figure = "tune.range_pct"
min    = 6
unit   = "%"

[[spec]]
name   = "startup"
figure = "startup.t_start_ns"
max    = 20
unit   = "ns"
at     = {vdd = [1.08, 1.2, 1.32]}

[[spec]]
name   = "core_width"
figure = "swvco_core.width_um"
max    = 400
unit   = "um"
