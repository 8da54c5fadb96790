# Datasheet table test: corners and locked-style rows

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function_tt"
figure = "osc.freq_mhz"
min = 0.95
max = 1.05
unit = "MHz"
corners = ["tt"]
reason = "design centre"

[[spec]]
name = "trim_min"
figure = "trim.fmin_mhz"
max = 0.80
unit = "MHz"
at = {temp = [-40, 85]}

[[spec]]
name = "trim_max"
figure = "trim.fmax_mhz"
min = 1.25
unit = "MHz"
at = {temp = [-40, 85]}

[[spec]]
name = "duty_mismatch"
figure = "osc.duty_pct"
min = 45
max = 55
unit = "%"
samples = 3

[[spec]]
name = "calibration"
figure = "calibrate.error_pct"
max = 1.0
unit = "%"
at = {temp = [-40, 85]}

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
corners = ["tt"]
reason = "no corner bears on the logic"
