# ============================================================================
# figures_config_loop.toml -- configuration that includes itself
# ============================================================================

include = "tests/cases/figures_config_loop.toml"
