* mos_cap: capacitance of MOS capacitor units against gate bias
* ============================================================================
* mos_cap.sp             MOS capacitor units against gate bias
* ============================================================================

* Units: nfet_01v8 gate to source, drain and body (CX, NBIAS filter) and
* pfet_01v8 gate to source, drain and body on VDD (PBA, PBO), bias VSG
vgn  gn  0 0 ac 1
vgp  vddp gp 0 ac 1
vddp vddp 0 {vdd}
xcn  0 gn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1
xcp  vddp gp vddp vddp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1

.control
let bias = vector(37) * 0.05
let cn = bias * 0
let cp = bias * 0
let k = 0
while k < 37
  let vb = bias[k]
  alter vgn dc = vb
  alter vgp dc = vb
  ac lin 1 1meg 1meg
  let cn[k] = imag(i(vgn)) / (2 * pi * 1e6) * -1e15 / 10
  let cp[k] = imag(i(vgp)) / (2 * pi * 1e6) * -1e15 / 10
  let k = k + 1
end
print bias cn cp
.endc
.end
