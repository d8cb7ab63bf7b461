* trim_bandwidth: stage 5 with and without the trim, bandwidth at codes 0 and 15
* ============================================================================
* trim_bandwidth.sp      Stage 5 bandwidth against the trim's gate load
* ============================================================================

vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

xbias iref pba pbo nbias vcas ndac vdda vddo 0 preamp_bias

* trimmed chain
iin  x4 0 dc 0 ac 1
cin  x4 0 0.5p
xs4  x4 y4 g4 pbo nbias vcas vddo 0 preamp_stage
vmid y4 x5 0
xs5  x5 y5 g5 pbo nbias vcas gain gain gain gain vddo 0 preamp_stage5
vout y5 out 0
rload out term 50
vterm term 0 {vdd/2}
vgain gain 0 dc 0

* plain chain, same input
ipin  p4 0 dc 0 ac 1
cpin  p4 0 0.5p
xp4   p4 q4 h4 pbo nbias vcas vddo 0 preamp_stage
vpmid q4 p5 0
xp5   p5 q5 h5 pbo nbias vcas vddo 0 preamp_stage
vpout q5 pout 0
rpload pout term 50

.control

* ----------------------------------------------------------------------------
* Stage 5 gain against frequency, codes 0 and 15
* ----------------------------------------------------------------------------

op
let high = v(vddo)
set high = "$&high"

ac dec 50 1meg 10g
let trim = db(i(vout) / i(vmid))
let plain = db(i(vpout) / i(vpmid))
meas ac trim_1meg find trim at=1meg
meas ac plain_1meg find plain at=1meg
let trim3 = trim_1meg - 3
let plain3 = plain_1meg - 3
meas ac trim_bw when trim=trim3 fall=1
meas ac plain_bw when plain=plain3 fall=1
let bw_plain_mhz = plain_bw / 1e6
let bw_c0_mhz    = trim_bw / 1e6
echo "bw_plain_mhz = $&bw_plain_mhz"
echo "bw_c0_mhz = $&bw_c0_mhz"

alter vgain dc = $high
ac dec 50 1meg 10g
let trim = db(i(vout) / i(vmid))
meas ac trim_1meg find trim at=1meg
let trim3 = trim_1meg - 3
meas ac trim_bw when trim=trim3 fall=1
let bw_c15_mhz = trim_bw / 1e6
echo "bw_c15_mhz = $&bw_c15_mhz"
.endc
.end
