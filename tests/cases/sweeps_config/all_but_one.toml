# Test configuration: a layout for every cell but one

include = "tests/cases/sweeps_config/base.toml"

[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "cell_c"
layout = ""
