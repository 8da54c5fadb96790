# Test configuration: adds no corner of its own

include = "tests/cases/sweeps_config/base.toml"
