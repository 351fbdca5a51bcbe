include = "tests/cases/tempco_study/study_limits.toml"

[[bench]]
name = "trim"
deck = "benches/trim.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[spec]]
name = "saturation"
figure = "headroom.least_margin_v"
min = 0.05
at = {vdd = 2.7, temp = [-40, 125]}

[[spec]]
name = "startup_dc"
figure = "startup.dc_ua"
min = 4
max = 6
at = {ramp = ["1u", "1m"], temp = [-40, 27, 125]}
