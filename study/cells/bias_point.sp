* bias_point: bias cell with one stage, operating point of every sized device
* ============================================================================
* bias_point.sp          Bias and stage operating point, sized devices
* ============================================================================

.param tw=2 tl=1.8
.param rw=0.42 rl=7 cnw=10 cnl=9.5 cpw=14 cpl=14 cxw=10 cxl=0.95

vdd  vdd  0 {vdd}
iref vdd  iref 10u
vy   y    0 1.2

xbias iref pba pbo nbias vcas vdd vdd 0 preamp_bias
xs1   x y g pba nbias vcas vdd 0 preamp_stage

.control
op
let cx    = 4 * @m.xs1.xcx_1.msky130_fd_pr__nfet_01v8[cgg]
let cnb   = 4 * @m.xbias.xcnb_1.msky130_fd_pr__nfet_01v8[cgg]
let cpa   = 4 * @m.xbias.xcpa_1.msky130_fd_pr__pfet_01v8[cgg]
let rnb   = 1 / @m.xbias.xnr_1.msky130_fd_pr__nfet_01v8[gds]
let vsgp  = v(vdd) - v(pba)
echo "node x = $&v(x) g = $&v(g) iref = $&v(iref) nbias = $&v(nbias) pba = $&v(pba) vsgp = $&vsgp vcas = $&v(vcas) vs = $&v(xbias.vs) d1 = $&v(xs1.d1)"
echo "cap cx_pf = $&cx cnb_pf = $&cnb cpa_pf = $&cpa rnb_ohm = $&rnb"
.endc
.end
