* check: bias with two stages, device operating points by name
* ============================================================================
* check.sp               Schematic check of bias and stage by device
* ============================================================================

vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

iin x1 0 dc 0 ac 1
cin x1 0 0.5p
xs1  x1 y1 g1 pba nbias vcas vdda 0 preamp_stage
vmid y1 x2 0
xs2  x2 y2 g2 pba nbias vcas vdda 0 preamp_stage
vy2  y2 0 1.2

.control
op

* stage 1 by device
let n1_ua     = 2e6 * @m.xs1.xn1_1.msky130_fd_pr__nfet_01v8_lvt[id]
let nb_ua     = 10e6 * @m.xs1.xnb_1.msky130_fd_pr__nfet_01v8[id]
let n1_sat    = @m.xs1.xn1_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs1.xn1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n4_sat    = @m.xs1.xn4a_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs1.xn4a_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n1c_sat   = @m.xs1.xn1c_1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs1.xn1c_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let n1_vdsat  = @m.xs1.xn1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pin_sat   = abs(@m.xs1.xpin_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs1.xpin_1.msky130_fd_pr__pfet_01v8[vdsat])
let pout_sat  = abs(@m.xs1.xpout_1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs1.xpout_1.msky130_fd_pr__pfet_01v8[vdsat])
let y1_ua     = 1e6 * i(vmid)

* bias cell by device
let pba_ua    = -4e6 * @m.xbias.xpda_1.msky130_fd_pr__pfet_01v8[id]
let vcas_ua   = 1e6 * @m.xbias.xnvc_1.msky130_fd_pr__nfet_01v8_lvt[id]
let nt_sat    = @m.xbias.xnt_1.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xnt_1.msky130_fd_pr__nfet_01v8[vdsat]
let rnb_kohm  = 1e-3 / @m.xbias.xnr_1.msky130_fd_pr__nfet_01v8[gds]
let vs_v      = v(xbias.vs)
let vsgp      = v(vdda) - v(pba)

echo "check n1_ua = $&n1_ua nb_ua = $&nb_ua y1_ua = $&y1_ua"
echo "check n1_vdsat = $&n1_vdsat n1_sat = $&n1_sat n4_sat = $&n4_sat n1c_sat = $&n1c_sat pin_sat = $&pin_sat pout_sat = $&pout_sat"
echo "check pba_ua = $&pba_ua vcas_ua = $&vcas_ua vs_v = $&vs_v nt_sat = $&nt_sat rnb_kohm = $&rnb_kohm"
echo "check vcas = $&v(vcas) iref = $&v(iref) nbias = $&v(nbias) pba = $&v(pba) pbo = $&v(pbo) vsgp = $&vsgp x2 = $&v(x2)"
.endc
.end
