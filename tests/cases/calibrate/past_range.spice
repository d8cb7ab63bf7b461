* calibration case: the offset is past the top of the DAC's range
.param cross=33 gain0=44.7 step=0.4
.include toy.spice
