# Test configuration: two crossings on top of the base

include = "tests/cases/sweeps_config/base.toml"

[[corner]]
name = "hot_low"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
