* offset_size_pair_p_w31p5: input-referred offset of size_pair_p_w31p5
* ============================================================================
* offset_size_pair_p_w31p5.sp Input-referred offset of the 31.5 x 0.5 um pfet_01v8 pair
* ============================================================================

* The common mode sits low so that S stays under VDD at ss and 1.62 V
.param vcm   = 0.3
.param itail = 20u

* supply and inputs
vdd   vdd 0  {vdd}
vcm   ga  0  {vcm}
vdiff gb  ga 0

* drains held at ground, currents read in their sources
vda da 0 0
vdb db 0 0
itail vdd s {itail}

xdut da db ga gb s vdd size_pair_p_w31p5

.control
dc vdiff -0.05 0.05 0.0002
let imbalance = i(vda) - i(vdb)
meas dc offset_v when imbalance = 0
let offset_mv = 1000 * offset_v
echo "offset_mv = $&offset_mv"
.endc
.end
