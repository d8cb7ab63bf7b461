* mos_units: small-signal capacitance of the MOS capacitors at their bias
* ============================================================================
* mos_units.sp           MOS capacitors at the bias of their nets
* ============================================================================

vdd  vdd  0 {vdd}
iref vdd  iref 10u
vy   y    0 1.2

xbias iref pba pbo nbias vcas ndac vdd vdd 0 preamp_bias
xs1   x y g pba nbias vcas vdd 0 preamp_stage

* Copies of each capacitor, gate at its net's voltage plus 1 V ac
ex  ex  0 x 0 1
vx  ex  gx 0 ac 1
en  en  0 nbias 0 1
vn  en  gn 0 ac 1
ep  ep  0 pba 0 1
vp  ep  gp 0 ac 1

xcx1 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx2 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx3 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx4 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx5 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx6 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx7 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcx8 0 gx 0 0 sky130_fd_pr__nfet_01v8 W=5    L=0.935 nf=1
xcn1 0 gn 0 0 sky130_fd_pr__nfet_01v8 W=10   L=9.5   nf=1
xcn2 0 gn 0 0 sky130_fd_pr__nfet_01v8 W=10   L=9.5   nf=1
xcn3 0 gn 0 0 sky130_fd_pr__nfet_01v8 W=10   L=9.5   nf=1
xcn4 0 gn 0 0 sky130_fd_pr__nfet_01v8 W=10   L=9.5   nf=1
xcp1 vdd gp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=6 nf=1
xcp2 vdd gp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=6 nf=1
xcp3 vdd gp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=6 nf=1
xcp4 vdd gp vdd vdd sky130_fd_pr__pfet_01v8 W=14 L=6 nf=1

.control
ac lin 1 1meg 1meg
let cx  = -imag(i(vx)) / (2 * pi * 1e6) * 1e12
let cnb = -imag(i(vn)) / (2 * pi * 1e6) * 1e12
let cpa = -imag(i(vp)) / (2 * pi * 1e6) * 1e12
op
let rnb = 1 / @m.xbias.xnr_1.msky130_fd_pr__nfet_01v8[gds] / 1000
let cgx = 8 * @m.xcx1.msky130_fd_pr__nfet_01v8[cgg] * 1e12
echo "bias x = $&v(x) nbias = $&v(nbias) pba = $&v(pba)"
echo "cap cx_pf = $&ac1.cx cnb_pf = $&ac1.cnb cpa_pf = $&ac1.cpa rnb_kohm = $&rnb cgg_cx = $&cgx"
.endc
.end
