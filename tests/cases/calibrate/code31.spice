* calibration case: the offset needs code 31
.param cross=30.7 gain0=44.7 step=0.4
.include toy.spice
