* calibration case: the offset needs code 0
.param cross=0.3 gain0=44.7 step=0.4
.include toy.spice
