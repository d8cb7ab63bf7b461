* preamp_bias: bias cell alone, currents of its copies
* ============================================================================
* preamp_bias.sp         Bias currents and cascode drain voltage
* ============================================================================

* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

* ----------------------------------------------------------------------------
* P_IN units on PBA and PBO
* ----------------------------------------------------------------------------

* Drains are held at 1.25 V, inside the range of X over the corners (1.16 to
* 1.39 V). The current then differs from P_IN's in the stage by at most 1.4 %,
* at slow-cold, where P_IN is closest to the edge of saturation.
xpa1 dpa pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpa2 dpa pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpa3 dpa pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpa4 dpa pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
vpa  dpa 0 1.25

xpo1 dpo pbo vddo vddo sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpo2 dpo pbo vddo vddo sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpo3 dpo pbo vddo vddo sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xpo4 dpo pbo vddo vddo sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
vpo  dpo 0 1.25

* ----------------------------------------------------------------------------
* NB unit, drain held at G (0.64 to 0.68 V over the corners)
* ----------------------------------------------------------------------------

xnb1  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb2  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb3  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb4  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb5  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb6  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb7  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb8  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb9  dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
xnb10 dnb nbias 0 0 sky130_fd_pr__nfet_01v8 W=1.6 L=2 nf=1
vnb   dnb 0 0.66

* ----------------------------------------------------------------------------
* N1 under N1C at 65 uA, gate 0.58 V below the cascode's drain
* ----------------------------------------------------------------------------

* vshift stands in for the buffer N2 (X - G is 0.58 V at tt), so that the
* cascode copy sees about the drain voltage it sees in the stage.
i1    vdda a1 65u
vshift a1 g1 0.58
xn1c1 a1 vcas d1 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1
xn1c2 a1 vcas d1 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=1
xn1a  d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1
xn1b  d1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1

* Second N1 copy at the same gate and drain voltages, for its gm. Its
* saturation voltage is estimated as 2 I / gm, which needs no device name.
eg2   g2e 0 g1 0 1
vg2   g2 g2e 0 ac 1
ed2   d2e 0 d1 0 1
vd2   d2e d2 0
xn2a  d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1
xn2b  d2 g2 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1

.control

* ----------------------------------------------------------------------------
* Currents and voltages
* ----------------------------------------------------------------------------

op
let ipba_ua = 1e6 * i(vpa)
let ipbo_ua = 1e6 * i(vpo)
let inb_ua  = -1e6 * i(vnb)
let vd1_v   = v(d1)
let vcas_v  = v(vcas)
let id2     = i(vd2)
echo "ipba_ua = $&ipba_ua"
echo "ipbo_ua = $&ipbo_ua"
echo "inb_ua = $&inb_ua"
echo "vd1_v = $&vd1_v"
echo "vcas_v = $&vcas_v"

* ----------------------------------------------------------------------------
* Saturation margin of the N1 copy
* ----------------------------------------------------------------------------

ac lin 1 1k 1k
let gm2          = real(i(vd2))
let vdsat_v      = 2 * op1.id2 / gm2
let vd1_margin_v = op1.vd1_v - vdsat_v
echo "vdsat_v = $&vdsat_v"
echo "vd1_margin_v = $&vd1_margin_v"
.endc
.end
