* Schematic of preamp_stage for the sizing study in study/cells; the generated cell adds dummy fingers and wiring.
* ============================================================================
* preamp_stage_schematic.spice  Hand-written preamp_stage netlist
* ============================================================================

.subckt preamp_stage X Y G PB NBIAS VCAS VDD VSS

* input diode and its cascode
XN1_1    D1     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN1_2    D1     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN1C_1   X      VCAS   D1     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN1C_2   X      VCAS   D1     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1

* output mirror and its cascode
XN4A_1   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN4A_2   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN4A_3   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN4A_4   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN4A_5   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN4A_6   D4     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=1.5   nf=1
XN5_1    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN5_2    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN5_3    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN5_4    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN5_5    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN5_6    Y      VCAS   D4     VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1

* buffer and its sink
XN2_1    VDD    X      G      VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN2_2    VDD    X      G      VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN2_3    VDD    X      G      VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XN2_4    VDD    X      G      VSS   sky130_fd_pr__nfet_01v8_lvt  W=10    L=0.15  nf=1
XNB_1    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_2    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_3    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_4    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_5    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_6    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_7    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_8    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_9    G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNB_10   G      NBIAS  VSS    VSS   sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1

* pfet sources
XPIN_1   X      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPIN_2   X      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPIN_3   X      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPIN_4   X      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_1  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_2  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_3  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_4  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_5  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_6  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_7  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_8  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_9  Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_10 Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_11 Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPOUT_12 Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1

* damping capacitor on X
XCX_1    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_2    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_3    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_4    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_5    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_6    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_7    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
XCX_8    VSS    X      VSS    VSS   sky130_fd_pr__nfet_01v8      W=5     L=0.935 nf=1
.ends preamp_stage
