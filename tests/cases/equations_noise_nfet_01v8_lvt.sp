* equations_noise_nfet_01v8_lvt: drain current noise of an LVT device in saturation
* ============================================================================
* equations_noise_nfet_01v8_lvt.sp   Channel noise at 50 uA and 100 MHz
* ============================================================================

.include "header.spice"

* replica diode that finds the gate voltage for 50 uA
iref 0 ref dc 50u
xref ref ref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1

* device, gate and drain on ideal sources
vg g 0 dc 0.6 ac 1
vd d 0 dc 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1

* drain current as a voltage, 1 V per A
hsense sense 0 vd 1

.control
op
let vgs_v = v(ref)
echo "vgs_v = $&vgs_v"
alter vg dc = $&vgs_v
op
let gm_s  = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let ids_a = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "gm_s = $&gm_s"
echo "ids_a = $&ids_a"

* flicker share from the per-generator summary
noise v(sense) vg lin 1 100meg 100meg 1
let frequency_hz  = frequency
let density_a2_hz = onoise_spectrum^2
let flicker_share = (onoise.m.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf / onoise_spectrum)^2
echo "frequency_hz = $&frequency_hz"
echo "density_a2_hz = $&density_a2_hz"
echo "flicker_share = $&flicker_share"
.endc
.end
