# ============================================================================
# sized_limits.toml -- small specification for the sized-driver judge
# ============================================================================

kind = "analog"

[[corner]]
name    = "tt_27"
process = "tt"
vdd     = 0.4
temp    = 27

[[corner]]
name    = "ss_m20"
process = "ss"
vdd     = 0.4
temp    = -20

[[corner]]
name    = "ff_85"
process = "ff"
vdd     = 0.4
temp    = 85

[[spec]]
name   = "delay"
figure = "tran.delay_ns"
max    = 100
unit   = "ns"
at     = {cload = 1e-11, fclk = 1.6e5}

[[spec]]
name   = "swing"
figure = "tran.swing_pct"
min    = 95
unit   = "%"
at     = {cload = 1e-11, fclk = 1.6e5}

[[spec]]
name      = "yield"
figure    = "mc.pass"
min       = 0.95
statistic = "mean"
samples   = 40
corners   = ["ss_m20"]
at        = {vdd = 0.3, cload = 1e-11, fclk = 1.6e5}

[[spec]]
name    = "slew"
figure  = "tran.slew_ns"
max     = 10
unit    = "ns"
stretch = true
