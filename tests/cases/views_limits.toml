# ============================================================================
# views_limits.toml -- three corners of the delay row for the views tests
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
