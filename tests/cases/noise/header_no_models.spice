* tt, with no model files
.temp 27
.param vdd=3.3
