* calibration case: the gain stays under the row at the top gain code
.param cross=12.5 gain0=38.0 step=0.4
.include toy.spice
