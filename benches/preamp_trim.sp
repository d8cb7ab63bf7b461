* preamp_trim: stages 4 and 5 on PBO, gain of stage 5 at every trim code
* ============================================================================
* preamp_trim.sp         Gain trim steps and DC balance at OUT
* ============================================================================

* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

* input of stage 4 with the photodiode's capacitance
iin  x4 0 dc 0 ac 1
cin  x4 0 0.5p

* stage 4 into stage 5, interstage current read in vmid
xs4  x4 y4 g4 pbo nbias vcas vddo 0 preamp_stage
vmid y4 x5 0
xs5  x5 y5 g5 pbo nbias vcas gain0 gain1 gain2 gain3 vddo 0 preamp_stage5

* load of 50 Ohm to VTERM, output current read in vout
vout  y5 out 0
rload out term 50
vterm term 0 {vdd/2}

* trim code
vgain0 gain0 0 dc 0
vgain1 gain1 0 dc 0
vgain2 gain2 0 dc 0
vgain3 gain3 0 dc 0

.control

* ----------------------------------------------------------------------------
* Input bias that zeroes the load current at code 0
* ----------------------------------------------------------------------------

op
let high = v(vddo)
set high = "$&high"

* The chain is linear over a few microamps, so two operating points give the
* input bias that zeroes the load current, and a third one checks it.
let i_zero = i(vout)
alter iin dc = 1u
op
let slope = (i(vout) - op1.i_zero) / 1u
let bias  = -op1.i_zero / slope
set bias = "$&bias"
alter iin dc = $bias
op
let residual_ua = 1e6 * i(vout)
echo "residual_ua = $&residual_ua"

* ----------------------------------------------------------------------------
* Gain and load current at every code
* ----------------------------------------------------------------------------

* Re-zeroing the load at a code would move the current into stage 5's X by
* the load current over stage 5's gain, and N1 of stage 5 by the same amount,
* because P_IN of stage 5 does not see the code.
setplot new
set const = $curplot
let gain = vector(16)
let iout = vector(16)
let ix5  = vector(16)
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level0 = bit0 * $high
  let level1 = bit1 * $high
  let level2 = bit2 * $high
  let level3 = bit3 * $high
  alter vgain0 dc = $&level0
  alter vgain1 dc = $&level1
  alter vgain2 dc = $&level2
  alter vgain3 dc = $&level3

  op
  let current = 1e6 * i(vout)
  let feed = 1e6 * i(vmid)
  set current = "$&current"
  set feed = "$&feed"

  ac lin 1 1meg 1meg
  let ratio = db(i(vout) / i(vmid))
  let signed = real(i(vout) / i(vmid))
  set ratio = "$&ratio"
  set signed = "$&signed"

  setplot $const
  let gain[code] = $ratio
  let iout[code] = $current
  let ix5[code]  = $feed - $current / $signed
  echo "gain_db_c$&code = $ratio"
  echo "iout_ua_c$&code = $current"
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Span, steps and balance
* ----------------------------------------------------------------------------

let steps       = gain[1,15] - gain[0,14]
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let span_db     = gain[15] - gain[0]
let step_min_db = vecmin(steps)
let step_max_db = vecmax(steps)
let balance_ua  = vecmax(iout) - vecmin(iout)
let n1_move_ua  = vecmax(ix5) - vecmin(ix5)
let x5_feed_ua  = ix5[0]
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "span_db = $&span_db"
echo "step_min_db = $&step_min_db"
echo "step_max_db = $&step_max_db"
echo "balance_ua = $&balance_ua"
echo "n1_move_ua = $&n1_move_ua"
echo "x5_feed_ua = $&x5_feed_ua"
.endc
.end
