* calibration case: the offset is past the bottom of the DAC's range
.param cross=-0.5 gain0=44.7 step=0.4
.include toy.spice
