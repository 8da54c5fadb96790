# Datasheet table test: own rows

include = "tests/cases/datasheet.limits.toml"

[[cell]]
name = "jarro_mirror"
layout = "build/layout/jarro_mirror.gds"
extracted = "build/layout/jarro_mirror.spice"
parasitics = "c"

[[spec]]
name = "function_32k"
figure = "osc.freq_khz"
min = 22.94
max = 45.88
unit = "kHz"
at = {range = 1}

[[spec]]
name = "startup_32k"
figure = "startup.start_us"
max = 200
unit = "us"
at = {range = 1, tramp = [1e-6, 1e-4]}

[[spec]]
name = "range_switch"
figure = "range_switch.switch_us"
max = 200
unit = "us"

[[spec]]
name = "drift_32k"
figure = "drift.change_pct"
max = 1.5
unit = "%"
at = {range = 1}
stretch = true

[[spec]]
name = "calibration_32k"
figure = "calibrate.error_32k_pct"
max = 1.0
unit = "%"
at = {temp = [-40, 85]}
