* Test case: pair_n with one of the four fingers of B off (gate on VSS), so that B has
* three quarters of A's width and needs more gate voltage for the same current.

.subckt pair_n DA DB GA GB S VSS
XM0 VSS VSS S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM1 DB VSS S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM2 DB GB S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM3 DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM4 DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM5 DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM6 DA GA S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM7 DB GB S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM8 DB GB S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
XM9 VSS VSS S VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
.ends
