* header of the calibration cases: the supply and nothing of a kit
.param vdd=1.8
.temp 27
