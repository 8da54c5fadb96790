# Test configuration: one sampled row at a slow corner

include = "tests/cases/sweeps_config/base.toml"

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "speed_mismatch"
figure = "bench.speed_mhz"
min = 1.0
unit = "MHz"
samples = 4
corners = ["slow"]
at = {temp = [85]}
reason = "the slow end"
