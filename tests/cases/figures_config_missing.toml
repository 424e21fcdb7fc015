# ============================================================================
# figures_config_missing.toml -- configuration with a missing include
# ============================================================================

include = "tests/cases/figures_nowhere.toml"
