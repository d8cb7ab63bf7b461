* equations_rin_nfet_01v8_lvt: input resistance and gain of a 1:3 LVT mirror
* ============================================================================
* equations_rin_nfet_01v8_lvt.sp   R_IN and current gain at 50 uA
* ============================================================================

.include "header.spice"

* input, 50 uA with a 1 A ac part
iin 0 in dc 50u ac 1

* N1 diode and N4A as three units
xn1   in  in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
xn4a1 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
xn4a2 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1
xn4a3 out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1

* output drain held at the input voltage
ehold hold 0   in 0 1
vout  hold out 0

.control
op
let gm_s    = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gds_s   = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[gds]
let ids_a   = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[id]
let w_n1_m  = @m.xn1.msky130_fd_pr__nfet_01v8_lvt[w]
let w_n4a_m = @m.xn4a1.msky130_fd_pr__nfet_01v8_lvt[w] + @m.xn4a2.msky130_fd_pr__nfet_01v8_lvt[w] + @m.xn4a3.msky130_fd_pr__nfet_01v8_lvt[w]
let gain    = i(vout) / ids_a
echo "gm_s = $&gm_s"
echo "gds_s = $&gds_s"
echo "ids_a = $&ids_a"
echo "w_n1_m = $&w_n1_m"
echo "w_n4a_m = $&w_n4a_m"
echo "gain = $&gain"

ac lin 1 1k 1k
let z_in_ohm = mag(v(in))
echo "z_in_ohm = $&z_in_ohm"
.endc
.end
