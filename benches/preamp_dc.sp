* preamp: whole strip at mid codes, supply current and node voltages
* ============================================================================
* preamp_dc.sp           Operating point of the strip at mid codes
* ============================================================================

* The codes are held at their middles (offset 16, gain 8) and nothing is
* calibrated, so these figures stand for the strip as drawn, not for the
* binding rows, which wait for the calibration. IREF is drawn from the VDDA
* source, so its current is counted in idd_ma.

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
let idd_ma = 1e3 * (-i(vdda) - i(vddo))
let in_v   = v(in)
let y1_v   = v(xdut.y1)
let y2_v   = v(xdut.y2)
let y3_v   = v(xdut.y3)
let y4_v   = v(xdut.y4)
let out_ua = 1e6 * i(vout)
echo "idd_ma = $&idd_ma"
echo "in_v = $&in_v"
echo "y1_v = $&y1_v"
echo "y2_v = $&y2_v"
echo "y3_v = $&y3_v"
echo "y4_v = $&y4_v"
echo "out_ua = $&out_ua"
.endc
.end
