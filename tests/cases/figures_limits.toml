# ============================================================================
# figures_limits.toml -- small specification for the figure tables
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
at     = {cload = 1e-11}

[[spec]]
name   = "swing"
figure = "tran.swing_pct"
min    = 95
unit   = "%"

[[spec]]
name      = "yield"
figure    = "mc.pass"
min       = 0.95
statistic = "mean"
samples   = 40
corners   = ["ss_m20"]
reason    = "yield is set at the slow corner"

[[spec]]
name    = "area"
figure  = "zd_driver.area_um2"
max     = 20000
unit    = "um2"
stretch = true

[[spec]]
name    = "leakage"
figure  = "leak.ileak_na"
max     = 50
unit    = "nA"
corners = ["tt_27"]
reason  = "leakage is set at the typical corner"
stretch = true

[[spec]]
name    = "slew"
figure  = "tran.slew_ns"
unit    = "ns"
stretch = true
