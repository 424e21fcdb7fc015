# ============================================================================
# figures_summary_limits.toml -- specification for the summary table
# ============================================================================

kind = "analog"

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The typical corner is placed between the others, so its figure is neither
# the first nor the last one read.

[[corner]]
name    = "ss_m20"
process = "ss"
vdd     = 0.4
temp    = -20

[[corner]]
name    = "tt_27"
process = "tt"
vdd     = 0.4
temp    = 27

[[corner]]
name    = "ff_85"
process = "ff"
vdd     = 0.4
temp    = 85

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

[[spec]]
name   = "delay"
about  = "Propagation delay, VDD 0.4 V"
figure = "tran.delay_ns"
max    = 100
unit   = "ns"
at     = {cload = 1e-11}

[[spec]]
name   = "swing"
about  = "Output swing in half a period"
figure = "tran.swing_pct"
min    = 95
unit   = "%"

[[spec]]
name   = "bias"
about  = "Boosted NMOS gate level"
figure = "tran.vgn_v"
min    = 0.3
max    = 0.5
unit   = "V"

[[spec]]
name    = "slew"
about   = "Output transition time"
figure  = "tran.slew_ns"
unit    = "ns"
stretch = true

[[spec]]
name      = "yield"
about     = "Functional yield, VDD 0.3 V"
figure    = "mc.pass"
min       = 0.95
statistic = "mean"
samples   = 40
corners   = ["ss_m20"]
reason    = "yield is set at the slow corner"

[[spec]]
name    = "stress"
about   = "Largest |VGS| or |VGD|, VDD 0.6 V"
figure  = "stress.vmax_v"
max     = 1.8
unit    = "V"
corners = ["ss_m20", "ff_85"]
reason  = "stress is set at the two extremes"

[[spec]]
name    = "area"
about   = "Layout area without the load"
figure  = "zd_driver.area_um2"
max     = 20000
unit    = "um2"
stretch = true

[[spec]]
name    = "leakage"
about   = "Supply current with the clock stopped"
figure  = "leak.ileak_na"
max     = 50
unit    = "nA"
corners = ["tt_27"]
reason  = "leakage is set at the typical corner"
stretch = true
