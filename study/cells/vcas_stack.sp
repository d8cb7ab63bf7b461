* vcas_stack: triode stack length against the stage's drain voltages
* ============================================================================
* vcas_stack.sp          Triode stack sweep, bias with one stage
* ============================================================================

.param tw=1 tl=2

vdd  vdd  0 {vdd}
iref vdd  iref 10u
vy   y    0 1.2

xbias iref pba pbo nbias vcas ndac vdd vdd 0 preamp_bias
xs1   x y g pba nbias vcas vdd 0 preamp_stage

.control
set widths  = ( 1    1    1    1    1    2    2    2    2    2    )
set lengths = ( 0.5  0.65 1    1.5  2    1.2  1.5  1.8  2.1  2.4  )
echo "tw tl vs d1 d4 vdsat1 margin1 x vcas pin_margin"
let k = 1
foreach l $lengths
  set w = $widths[$&k]
  alterparam tw = $w
  alterparam tl = $l
  reset
  op
  let vs = v(xbias.vs)
  let d1 = v(xs1.d1)
  let d4 = v(xs1.d4)
  let vdsat1 = @m.xs1.xn1_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1 = d1 - vdsat1
  let pinm = v(vdd) - v(x) - abs(@m.xs1.xpin_1.msky130_fd_pr__pfet_01v8[vdsat])
  echo "$w $l $&vs $&d1 $&d4 $&vdsat1 $&m1 $&v(x) $&v(vcas) $&pinm"
  let k = k + 1
end
.endc
.end
