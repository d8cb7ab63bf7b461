* Schematic of preamp_dac for the sizing study in study/cells; the generated cell adds the dummy ring and wiring.
* ============================================================================
* preamp_dac_schematic.spice    Hand-written preamp_dac netlist
* ============================================================================

.subckt preamp_dac X OFS0 OFS1 OFS2 OFS3 OFS4 PBA NDAC VDDA VSSA

* source of 16 LSB
XPS_1    X      PBA    VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=10    L=1     nf=1

* sink group DT1, 8 units
XNDT1_1  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_2  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_3  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_4  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_5  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_6  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_7  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_8  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_9  DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_10 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_11 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_12 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_13 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_14 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_15 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT1_16 DT1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* sink group DT2, 8 units
XNDT2_1  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_2  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_3  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_4  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_5  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_6  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_7  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_8  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_9  DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_10 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_11 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_12 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_13 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_14 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_15 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT2_16 DT2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* sink group DT3, 8 units
XNDT3_1  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_2  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_3  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_4  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_5  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_6  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_7  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_8  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_9  DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_10 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_11 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_12 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_13 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_14 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_15 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDT3_16 DT3    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* sink group DB2, 4 units
XNDB2_1  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_2  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_3  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_4  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_5  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_6  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_7  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB2_8  DB2    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* sink group DB1, 2 units
XNDB1_1  DB1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB1_2  DB1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB1_3  DB1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB1_4  DB1    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* sink group DB0, 1 unit
XNDB0_1  DB0    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNDB0_2  DB0    NDAC   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* spare unit, off
XNSP_1   VSSA   VSSA   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1
XNSP_2   VSSA   VSSA   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.84  L=4     nf=1

* switches to X
XSDB0    X      OFS0   DB0    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1
XSDB1    X      OFS1   DB1    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1
XSDB2    X      OFS2   DB2    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1
XSDT1    X      T1     DT1    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1
XSDT2    X      OFS4   DT2    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1
XSDT3    X      T3     DT3    VSSA  sky130_fd_pr__nfet_01v8      W=1     L=0.15  nf=1

* decoder, T1 = OFS3 OR OFS4
XNOR_1   N1     OFS3   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNOR_2   N1     OFS4   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNOR_3   PN1    OFS3   VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XNOR_4   N1     OFS4   PN1    VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XINV1_1  T1     N1     VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XINV1_2  T1     N1     VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1

* decoder, T3 = OFS3 AND OFS4
XNAND_1  N3     OFS3   NN3    VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNAND_2  NN3    OFS4   VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XNAND_3  N3     OFS3   VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XNAND_4  N3     OFS4   VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
XINV3_1  T3     N3     VSSA   VSSA  sky130_fd_pr__nfet_01v8      W=0.42  L=0.15  nf=1
XINV3_2  T3     N3     VDDA   VDDA  sky130_fd_pr__pfet_01v8      W=0.84  L=0.15  nf=1
.ends preamp_dac
