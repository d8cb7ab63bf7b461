* preamp: whole strip at mid codes, output and input offset
* ============================================================================
* preamp_offset.sp       Offset of the strip at mid codes
* ============================================================================

* out_offset_ua is the DC current into the load with no input. in_offset_ua
* refers it to IN through the current gain at 1 MHz, taken with its sign, so
* that it is the input current that would give the same output.

* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

* codes: OFS4 and GAIN3 high, the rest low
vofs0 ofs0 0 0
vofs1 ofs1 0 0
vofs2 ofs2 0 0
vofs3 ofs3 0 0
vofs4 ofs4 0 {vdd}
vgain0 gain0 0 0
vgain1 gain1 0 0
vgain2 gain2 0 0
vgain3 gain3 0 {vdd}

* source and load
iin  0 in dc 0 ac 1
cin  in 0 0.5p
vterm term 0 {vdd/2}
rl   term load 50
vout out load 0

xdut in out iref ofs0 ofs1 ofs2 ofs3 ofs4 gain0 gain1 gain2 gain3 vdda vddo 0 0 preamp

.control
op
let out_offset_ua = 1e6 * i(vout)
echo "out_offset_ua = $&out_offset_ua"

ac lin 1 1meg 1meg
let gain = real(i(vout))
let gain_abs_db = db(i(vout))
let in_offset_ua = op1.out_offset_ua / gain
echo "gain_abs_db = $&gain_abs_db"
echo "in_offset_ua = $&in_offset_ua"
.endc
.end
