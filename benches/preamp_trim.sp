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

dc iin -20u 20u 0.25u
meas dc coarse when i(vout)=0
let low  = coarse - 0.5u
let top  = coarse + 0.5u
dc iin $&low $&top 2n
meas dc bias when i(vout)=0
set bias = "$&bias"
alter iin dc = $bias

* ----------------------------------------------------------------------------
* Gain, load current and stage 5 input current at every code
* ----------------------------------------------------------------------------

* Each code is also re-balanced by a short sweep of the input, as the offset
* search would do. N1 of stage 5 then moves by exactly the change in vmid,
* because P_IN of stage 5 does not see the code.
setplot const
let gain   = vector(16)
let iout   = vector(16)
let ix5    = vector(16)
let code   = 0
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
  set current = "$&current"

  ac lin 1 1meg 1meg
  let ratio = db(i(vout) / i(vmid))
  set ratio = "$&ratio"

  let low = $bias - 2u
  let top = $bias + 2u
  dc iin $&low $&top 5n
  meas dc input find i(vmid) when i(vout)=0
  let feed = 1e6 * input
  set feed = "$&feed"

  setplot const
  let gain[code] = $ratio
  let iout[code] = $current
  let ix5[code]  = $feed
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
