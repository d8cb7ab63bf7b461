* offset_pair_n: input-referred offset of pair_n
* ============================================================================
* offset_pair_n.sp       Input-referred offset of the nfet_01v8 pair
* ============================================================================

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

xdut da db ga gb s 0 pair_n

.control
dc vdiff -0.05 0.05 0.0002
let imbalance = i(vda) - i(vdb)
meas dc offset_v when imbalance = 0
let offset_mv = 1000 * offset_v
echo "offset_mv = $&offset_mv"
.endc
.end
