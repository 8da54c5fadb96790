# Test configuration: one cell drawn

include = "tests/cases/sweeps_config/base.toml"

[[cell]]
name = "cell_b"
layout = "build/gds/cell_b.gds"
