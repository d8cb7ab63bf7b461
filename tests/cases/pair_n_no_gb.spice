* Test case: a garbled pair_n whose subcircuit has lost its GB port, so the offset
* bench cannot instantiate it.

.subckt pair_n DA DB GA S VSS
XM0 DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
.ends
