# ============================================================================
# figures_summary_no_typical.toml -- specification without a tt 27 C corner
# ============================================================================

[[corner]]
name    = "tt_m20"
process = "tt"
vdd     = 0.4
temp    = -20

[[corner]]
name    = "ss_27"
process = "ss"
vdd     = 0.4
temp    = 27

[[spec]]
name   = "delay"
about  = "Propagation delay, VDD 0.4 V"
figure = "tran.delay_ns"
max    = 100
unit   = "ns"
