[[spec]]
name = "trim_error"
figure = "trim.error_pct"
max = 3

[[spec]]
name = "trim_range"
figure = "trim.bracket_pct"
min = 3

[[spec]]
name = "trim_step"
figure = "trim.max_step_pct"
max = 6

[[spec]]
name = "untrimmed"
figure = "dc.untrimmed_pct"
max = 15
at = {temp = [-40, 27, 125]}
stretch = true
