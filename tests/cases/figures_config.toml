# ============================================================================
# figures_config.toml -- configuration that adds a printed row
# ============================================================================

include = "tests/cases/figures_limits.toml"
name    = "small"

[vars]
extraction = "rc"

[[bench]]
name = "hold"
deck = "benches/hold.spice"

[[spec]]
name    = "clock_min"
about   = "Lowest clock frequency"
figure  = "hold.fmin_khz"
unit    = "kHz"
stretch = true
at      = {cload = 1e-11, fclk = 1.6e5}
