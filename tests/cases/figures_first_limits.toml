# ============================================================================
# figures_first_limits.toml -- specification for the first-cell table
# ============================================================================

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

[[spec]]
name   = "swing"
figure = "tran.swing_pct"
min    = 95
unit   = "%"

[[spec]]
name   = "bias"
figure = "tran.vgn_v"
min    = 0.3
max    = 0.5
unit   = "V"

[[spec]]
name   = "slew"
figure = "tran.slew_ns"
unit   = "ns"

[[spec]]
name    = "leakage"
figure  = "leak.ileak_na"
max     = 50
unit    = "nA"
corners = ["tt_27"]
