* dac_check: DAC sink saturation and pfet width, by device
* ============================================================================
* dac_check.sp           DAC sink saturation and source finger width
* ============================================================================

vdda vdda 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vdda 0 preamp_bias

* Full code with X at the bottom of its range, so every sink is on and its
* drain is as low as it gets.
xdac x vdda vdda vdda vdda vdda pba ndac vdda 0 preamp_dac
vx   x 0 1.16

* P_IN finger and DAC source finger on PBA, drains at 1.25 V
xwide   dwide   pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
vwide   dwide   0 1.25
xnarrow dnarrow pba vdda vdda sky130_fd_pr__pfet_01v8 W=5  L=1 nf=1
vnarrow dnarrow 0 1.25

.control
op

* sink margins in the one-unit and the eight-unit group
let db0_v     = v(xdac.db0)
let dt1_v     = v(xdac.dt1)
let db0_sat_v = @m.xdac.xndb0_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xndb0_1.msky130_fd_pr__nfet_01v8[vdsat]
let dt1_sat_v = @m.xdac.xndt1_1.msky130_fd_pr__nfet_01v8[vds] - @m.xdac.xndt1_1.msky130_fd_pr__nfet_01v8[vdsat]
let ndac_v    = v(ndac)
echo "db0_v = $&db0_v"
echo "dt1_v = $&dt1_v"
echo "db0_sat_v = $&db0_sat_v"
echo "dt1_sat_v = $&dt1_sat_v"
echo "ndac_v = $&ndac_v"

* current per um of the two pfet widths
let wide_ua_um        = 1e6 * i(vwide) / 25
let narrow_ua_um      = 1e6 * i(vnarrow) / 5
let narrow_excess_pct = 100 * (narrow_ua_um / wide_ua_um - 1)
let feed_ua           = 1e6 * @m.xbias.xpnd_1.msky130_fd_pr__pfet_01v8[id]
echo "wide_ua_um = $&wide_ua_um"
echo "narrow_ua_um = $&narrow_ua_um"
echo "narrow_excess_pct = $&narrow_excess_pct"
echo "feed_ua = $&feed_ua"
.endc
.end
