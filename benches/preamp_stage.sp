* preamp_stage: two stages in cascade on preamp_bias
* ============================================================================
* preamp_stage.sp        Stage gain, bandwidth and operating point
* ============================================================================

* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

* input with the photodiode's capacitance
iin x1 0 dc 0 ac 1
cin x1 0 0.5p

* stage 1 into stage 2, interstage current read in vmid
xs1  x1 y1 g1 pba nbias vcas vdda 0 preamp_stage
vmid y1 x2 0
xs2  x2 y2 g2 pba nbias vcas vdda 0 preamp_stage

* P_IN copy on PBA with its drain held at X of stage 1, for the saturation
* margin of P_IN. The stage's own devices are renumbered in the extracted
* netlist, so the copy stands in. P_OUT sees Y of stage 1, which is X of
* stage 2, at three times the current of three times the width.
exr  xr 0 x1 0 1
vxr  xr xrd 0
xrp1 xrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrp2 xrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrp3 xrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrp4 xrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
eyr  yr 0 y1 0 1
vyr  yr yrd 0
xrq1 yrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrq2 yrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrq3 yrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1
xrq4 yrd pba vdda vdda sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1

* Stage 2's output is held at 1.2 V, inside the range of X over the corners
* (1.16 to 1.39 V), so that its N5 and P_OUT stay saturated at every corner.
vy2  y2 0 1.2

.control

* ----------------------------------------------------------------------------
* Operating point of stage 1
* ----------------------------------------------------------------------------

op
let x_v        = v(x1)
let g_v        = v(g1)
let d1_v       = v(xs1.d1)
let d4_v       = v(xs1.d4)
let headroom_v = v(vdda) - v(x1)
echo "x_v = $&x_v"
echo "g_v = $&g_v"
echo "d1_v = $&d1_v"
echo "d4_v = $&d4_v"
echo "headroom_v = $&headroom_v"
let pin_margin_v  = headroom_v - abs(@m.xrp1.msky130_fd_pr__pfet_01v8[vdsat])
let pout_margin_v = v(vdda) - v(y1) - abs(@m.xrq1.msky130_fd_pr__pfet_01v8[vdsat])
echo "pin_margin_v = $&pin_margin_v"
echo "pout_margin_v = $&pout_margin_v"

* ----------------------------------------------------------------------------
* Current gain of stage 1, bandwidth and peaking
* ----------------------------------------------------------------------------

ac dec 50 1meg 10g
let gdb = db(i(vmid))
meas ac gain_1meg find gdb at=1meg
let g3 = gain_1meg - 3
meas ac bw_hz when gdb=g3 fall=1
meas ac gain_max max gdb
let gain_db    = gain_1meg
let bw_mhz     = bw_hz / 1e6
let peaking_db = gain_max - gain_1meg
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
.end
