* preamp_dac: offset DAC on preamp_bias, current into X at every code
* ============================================================================
* preamp_dac.sp          Offset DAC transfer, steps and linearity
* ============================================================================

* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

* code inputs, all low at the start
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 0

* X is held at 1.25 V, inside its range over the corners (1.16 to 1.39 V).
* i(vx) is the DAC's net current into X.
xdac x ofs0 ofs1 ofs2 ofs3 ofs4 pba ndac vdda 0 preamp_dac
vx   x 0 1.25

.control

* A 100 GOhm shunt on every node lets the codes above 15 converge without gmin
* stepping, which halves the deck's time. In a run at tt it moved the LSB by
* 0.01 % and the DNL by 0.0003 LSB.
option rshunt=1e11

* ----------------------------------------------------------------------------
* Current at every code
* ----------------------------------------------------------------------------

op
let vhigh = v(vdda)
setplot new
set store = $curplot
let vhigh = op1.vhigh
let icode = vector(32)
let code  = 0

* Each op opens a plot of its own, so the loop writes into the store plot by
* name and returns to it before the next step.
while code < 32
    let bit0 = code - 2 * floor(code / 2)
    let bit1 = floor(code / 2) - 2 * floor(code / 4)
    let bit2 = floor(code / 4) - 2 * floor(code / 8)
    let bit3 = floor(code / 8) - 2 * floor(code / 16)
    let bit4 = floor(code / 16)
    let level0 = bit0 * vhigh
    let level1 = bit1 * vhigh
    let level2 = bit2 * vhigh
    let level3 = bit3 * vhigh
    let level4 = bit4 * vhigh
    alter vofs0 dc = $&level0
    alter vofs1 dc = $&level1
    alter vofs2 dc = $&level2
    alter vofs3 dc = $&level3
    alter vofs4 dc = $&level4
    op
    let {$store}.icode[{$store}.code] = 1e6 * i(vx)
    setplot $store
    let current = icode[code]
    echo "i_code_$&code = $&current"
    let code = code + 1
end

* ----------------------------------------------------------------------------
* LSB, steps and linearity
* ----------------------------------------------------------------------------

let lsb_ua        = (icode[0] - icode[31]) / 31
let lsb_error_pct = 100 * (lsb_ua / (10 * 13 / 320) - 1)
let step_ua       = icode[0,30] - icode[1,31]
let step_lsb      = step_ua / lsb_ua
let step_max_lsb  = vecmax(step_lsb)
let step_min_lsb  = vecmin(step_lsb)
let dnl_max_lsb   = vecmax(abs(step_lsb - 1))
let line          = icode[0] - lsb_ua * vector(32)
let inl_max_lsb   = vecmax(abs(icode - line)) / lsb_ua
let zero_code_ua  = icode[16]
let step_max_ua   = vecmax(step_ua)
let range_ua      = 15 * lsb_ua

* 59.0 uA is the least N1 current of stage 5 after the offset search
* (slow-cold), 6.5 uA is 0.1 I_B.
let rule3_margin_ua = (59.0 - 6.5) - 81 * (step_max_ua / 2 + 0.5)

echo "lsb_ua = $&lsb_ua"
echo "lsb_error_pct = $&lsb_error_pct"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "zero_code_ua = $&zero_code_ua"
echo "range_ua = $&range_ua"
echo "rule3_margin_ua = $&rule3_margin_ua"
.endc
.end
