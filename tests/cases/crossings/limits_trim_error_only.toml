[[spec]]
name = "trim_error"
figure = "trim.error_pct"
max = 3
unit = "%"
