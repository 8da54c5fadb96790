# Test configuration: three cells, rows of each scope

[library]
cells = ["cell_a", "cell_b", "cell_c"]
schematic = "build/spice/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "speed"
figure = "bench.speed_mhz"
min = 1.0
unit = "MHz"

[[spec]]
name = "speed_tt"
figure = "bench.speed_mhz"
min = 0.95
max = 1.05
unit = "MHz"
corners = ["tt"]
reason = "design centre at typical"

[[spec]]
name = "delay"
figure = "bench.delay_ns"
max = 5
unit = "ns"
stretch = true

[[bench]]
name = "bench"
deck = "tests/cases/sweeps_config/bench.sp"
post = "python3 tools/jarro_measure.py osc"
