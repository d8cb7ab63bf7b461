* calibration case: the crossing lies nearer the upper code
.param cross=10.6 gain0=44.7 step=0.4
.include toy.spice
