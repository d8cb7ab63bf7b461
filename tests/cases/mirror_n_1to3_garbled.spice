* Test case: a netlist of mirror_n_1to3 with a line that ngspice cannot read

.subckt mirror_n_1to3 IN OUT VSS
XM0 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM4 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM99 OUT IN VSS sky130_fd_pr__nfet_01v8 W=banana L=1
XM5 IN IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM6 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM7 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM8 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XM9 OUT VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.ends
