* calibration case: the crossing lies nearer the lower code
.param cross=10.4 gain0=44.7 step=0.4
.include toy.spice
