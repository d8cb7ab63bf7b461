* offset_size_pair_n: input-referred offset of size_pair_n_w0p84
* ============================================================================
* offset_size_pair_n.sp  Input-referred offset of the small nfet_01v8 pair
* ============================================================================

* The sweep spans +-0.4 V, eight times that of the large pairs, because the kit's
* mismatch spreads the offset of 0.15 um devices over some hundred millivolts and
* a sample outside the sweep voids the run.
.param vcm   = 1.0
.param itail = 20u

* supply and inputs
vdd   vdd 0  {vdd}
vcm   ga  0  {vcm}
vdiff gb  ga 0

* drains held at the supply, currents read in their sources
vda vdd da 0
vdb vdd db 0
itail s 0 {itail}

xdut da db ga gb s 0 size_pair_n_w0p84

.control
dc vdiff -0.4 0.4 0.0004
let imbalance = i(vda) - i(vdb)
meas dc offset_v when imbalance = 0
let offset_mv = 1000 * offset_v
echo "offset_mv = $&offset_mv"
.endc
.end
