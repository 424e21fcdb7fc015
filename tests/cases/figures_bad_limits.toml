# ============================================================================
# figures_bad_limits.toml -- specification with an array over two lines
# ============================================================================

[[corner]]
name    = "tt_27"
process = "tt"
temp    = 27

[[spec]]
name    = "delay"
figure  = "tran.delay_ns"
max     = 100
unit    = "ns"
corners = ["tt_27",
           "ss_m20"]
