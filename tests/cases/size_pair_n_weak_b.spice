* Test case: size_pair_n_w0p84 with one of the two fingers of B off (gate on VSS), so that B
* has half of A's width and needs a gate voltage beyond the +-50 mV of the large pairs' sweep.

.subckt size_pair_n_w0p84 DA DB GA GB S VSS
XM0 VSS VSS DB VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM1 DB GB S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM2 DA GA S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM3 DA GA S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM4 DB VSS S VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XM5 DB VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
.ends
