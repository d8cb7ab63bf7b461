* Schematic of preamp_bias for the sizing study in study/cells; the generated cell adds dummy fingers and wiring.
* ============================================================================
* preamp_bias_schematic.spice   Hand-written preamp_bias netlist
* ============================================================================

.subckt preamp_bias IREF PBA PBO NBIAS VCAS NDAC VDDA VDDO VSSA

* reference diode
XND_1    IREF   IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XND_2    IREF   IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1

* PBA and PBO sinks
XNPA_1   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_2   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_3   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_4   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_5   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_6   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_7   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_8   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_9   PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_10  PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_11  PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_12  PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPA_13  PBA    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_1   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_2   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_3   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_4   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_5   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_6   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_7   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_8   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_9   PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_10  PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_11  PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_12  PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1
XNPO_13  PBO    IREF   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=1.6   L=2     nf=1

* PBA and PBO diodes
XPDA_1   PBA    PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDA_2   PBA    PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDA_3   PBA    PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDA_4   PBA    PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDO_1   PBO    PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDO_2   PBO    PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDO_3   PBO    PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XPDO_4   PBO    PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1

* VCAS feed, N1C copy and triode stack
XPVC_1   VCAS   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=25    L=1     nf=1
XNVC_1   VCAS   VCAS   VS     VSSA  sky130_fd_pr__nfet_01v8_lvt  W=5     L=0.15  nf=1
XNT_1    VS     VCAS   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=2     L=1.8   nf=1

* NDAC diode of DAC units, fed from PBA
XNDD_1   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_2   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_3   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_4   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_5   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_6   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_7   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_8   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_9   NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_10  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_11  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_12  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_13  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_14  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_15  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XNDD_16  NDAC   NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.5   L=4     nf=1
XPND_1   NDAC   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=5     L=1     nf=1

* NBIAS filter
XNR_1    NBIAS  VDDA   IREF   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=6.5   nf=1
XCNB_1   VSSA   NBIAS  VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=10    L=9.5   nf=1
XCNB_2   VSSA   NBIAS  VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=10    L=9.5   nf=1
XCNB_3   VSSA   NBIAS  VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=10    L=9.5   nf=1
XCNB_4   VSSA   NBIAS  VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=10    L=9.5   nf=1

* PBA and PBO decoupling to their own supplies
XCPA_1   VDDA   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPA_2   VDDA   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPA_3   VDDA   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPA_4   VDDA   PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPO_1   VDDO   PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPO_2   VDDO   PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPO_3   VDDO   PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
XCPO_4   VDDO   PBO    VDDO   VDDO  sky130_fd_pr__pfet_01v8      W=14    L=6     nf=1
.ends preamp_bias
