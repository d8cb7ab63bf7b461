* Test case: a netlist of array_n_4x4 with a line that ngspice cannot read

.subckt array_n_4x4 G U B0 B1 B2 B3 VSS
XR0_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR0_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_2 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_3 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_4 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_5 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_6 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_7 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_8 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_9 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR1_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_2 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_3 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_4 B1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_5 B1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_6 U G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_7 U G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR99 B2 G VSS sky130_fd_pr__nfet_01v8 W=banana L=1
XR2_8 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_9 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR2_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_2 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_3 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_4 B0 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_5 B0 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_6 B1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_7 B1 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_8 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_9 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR3_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_2 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_3 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_4 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_5 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_6 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_7 B3 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_8 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_9 B2 G VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR4_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_10 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
XR5_11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.ends
