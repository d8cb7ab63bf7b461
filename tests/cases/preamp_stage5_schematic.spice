* Schematic of preamp_stage5 for the sizing study in study/cells; the generated cell adds dummy fingers and wiring.
* ============================================================================
* preamp_stage5_schematic.spice Hand-written stage 5 with the gain trim
* ============================================================================

.subckt preamp_stage5 X Y G PB NBIAS VCAS GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS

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

* trim base under its own cascode
XNE_1    DB     G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=3.3 L=1.5  nf=1
XNEC_1   Y      VCAS   DB     VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1

* trim segments in binary groups
XNS0_1   DG0    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS1_1   DG1    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS1_2   DG1    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS2_1   DG2    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS2_2   DG2    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS2_3   DG2    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS2_4   DG2    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_1   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_2   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_3   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_4   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_5   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_6   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_7   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1
XNS3_8   DG3    G      VSS    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2.0 L=1.5  nf=1

* segment cascodes, one a segment
XNSC0_1  Y      CG0    DG0    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC1_1  Y      CG1    DG1    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC1_2  Y      CG1    DG1    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC2_1  Y      CG2    DG2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC2_2  Y      CG2    DG2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC2_3  Y      CG2    DG2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC2_4  Y      CG2    DG2    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_1  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_2  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_3  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_4  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_5  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_6  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_7  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1
XNSC3_8  Y      CG3    DG3    VSS   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15  nf=1

* cascode gate switches
XNCP0_1  VCAS   GAIN0  CG0    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCD0_1  CG0    GB0    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCP1_1  VCAS   GAIN1  CG1    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCD1_1  CG1    GB1    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCP2_1  VCAS   GAIN2  CG2    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCD2_1  CG2    GB2    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCP3_1  VCAS   GAIN3  CG3    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNCD3_1  CG3    GB3    VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1

* code inverters
XNIV0_1  GB0    GAIN0  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XPIV0_1  GB0    GAIN0  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XNIV1_1  GB1    GAIN1  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XPIV1_1  GB1    GAIN1  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XNIV2_1  GB2    GAIN2  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XPIV2_1  GB2    GAIN2  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XNIV3_1  GB3    GAIN3  VSS    VSS   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XPIV3_1  GB3    GAIN3  VDD    VDD   sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1

* base partner on PB
XPE_1    Y      PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=16.6  L=1     nf=1

* group partners on PB and their switches
XPS0_1   PD0    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPW0_1   Y      GB0    PD0    VDD   sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=1
XPS1_1   PD1    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS1_2   PD1    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPW1_1   Y      GB1    PD1    VDD   sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=1
XPS2_1   PD2    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS2_2   PD2    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS2_3   PD2    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS2_4   PD2    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPW2_1   Y      GB2    PD2    VDD   sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=1
XPS3_1   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_2   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_3   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_4   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_5   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_6   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_7   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPS3_8   PD3    PB     VDD    VDD   sky130_fd_pr__pfet_01v8      W=8.3  L=1     nf=1
XPW3_1   Y      GB3    PD3    VDD   sky130_fd_pr__pfet_01v8      W=8     L=0.15  nf=1
.ends preamp_stage5
