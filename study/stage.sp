* stage: one current-mode preamplifier stage and its bias replicas
* ============================================================================
* stage.sp               Preamplifier stage, bias replicas
* ============================================================================

* ----------------------------------------------------------------------------
* Stage core: input diode, buffer, 1:3 output, cascodes
* ----------------------------------------------------------------------------

* N1 current is read in vn1 so that the chain can report its least value.
.subckt core x y vdd vss nbias vcas
vn1   s1  vss 0

xn1a  d1  g   s1  vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn1b  d1  g   s1  vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1

xn1ca x   vcas d1 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn1cb x   vcas d1 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1

xn2a  vdd x   g   vss sky130_fd_pr__nfet_01v8_lvt W={n2w} L={n2l} nf=1
xn2b  vdd x   g   vss sky130_fd_pr__nfet_01v8_lvt W={n2w} L={n2l} nf=1

xnba  g   nbias vss vss sky130_fd_pr__nfet_01v8 W={nbw} L={nbl} nf=1
xnbb  g   nbias vss vss sky130_fd_pr__nfet_01v8 W={nbw} L={nbl} nf=1

xn4a1 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn4a2 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn4a3 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn4a4 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn4a5 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1
xn4a6 d4  g   vss vss sky130_fd_pr__nfet_01v8_lvt W={n1w} L={n1l} nf=1

xn5a  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn5b  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn5c  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn5d  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn5e  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xn5f  y   vcas d4 vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
.ends core

* ----------------------------------------------------------------------------
* Stage: core with its pfet sources
* ----------------------------------------------------------------------------

.subckt stage x y vdd vss pbias nbias vcas
xcore x y vdd vss nbias vcas core

* Damping capacitance on X (a MOS capacitor in the block)
cx x vss {cx}

xpin1  x pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpin2  x pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpin3  x pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpin4  x pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1

xpout1  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout2  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout3  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout4  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout5  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout6  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout7  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout8  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout9  y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout10 y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout11 y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpout12 y pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
.ends stage

* ----------------------------------------------------------------------------
* PBIAS: diode-connected copy of P_IN, fed by an ideal I_B
* ----------------------------------------------------------------------------

* The line is decoupled to its own VDD only, never to VSS (PSRR).
.subckt pbias_replica pbias vdd vss
xpr1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpr2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpr3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
xpr4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W={pw} L={pl} nf=1
ib   pbias vss {ib}
cdec pbias vdd {cpbias}
.ends pbias_replica

* ----------------------------------------------------------------------------
* NBIAS: diode-connected copy of NB, fed by an ideal I_F, RC filter
* ----------------------------------------------------------------------------

.subckt nbias_replica nbias vdd vss
xnr1 nraw nraw vss vss sky130_fd_pr__nfet_01v8 W={nbw} L={nbl} nf=1
xnr2 nraw nraw vss vss sky130_fd_pr__nfet_01v8 W={nbw} L={nbl} nf=1
ifol vdd nraw {ibuf}
rflt nraw nbias {rnbias}
cflt nbias vss {cnbias}
.ends nbias_replica

* ----------------------------------------------------------------------------
* VCAS: diode-connected copy of N1C over a 0.3 V step, fed by I_B
* ----------------------------------------------------------------------------

* The ideal 0.3 V step stands in for the drop of a triode device. With the
* copy at N1C's current density and body bias, N1 and N4A sit at the step.
.subckt vcas_replica vcas vdd vss
xcr1 vcas vcas srep vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
xcr2 vcas vcas srep vss sky130_fd_pr__nfet_01v8_lvt W={ncw} L={ncl} nf=1
vstep srep vss {vdrain}
ic    vdd vcas {ib}
.ends vcas_replica
