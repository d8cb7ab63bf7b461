* equations_cascade: single-pole voltage cascades and a five-stage current chain
* ============================================================================
* equations_cascade.sp   Eq. 9 shrink and Eq. 7 transimpedance, ideal stages
* ============================================================================

.param gm = 3m
.param rl = 1k
.param cl = {1 / (2 * 3.141592653589793 * rl * 100meg)}

* one, two and five stages of gain 3 with a pole at 100 MHz
vin a0 0 dc 0 ac 1

g11 0 s11 a0  0 {gm}
r11 s11 0 {rl}
c11 s11 0 {cl}

g21 0 s21 a0  0 {gm}
r21 s21 0 {rl}
c21 s21 0 {cl}
g22 0 s22 s21 0 {gm}
r22 s22 0 {rl}
c22 s22 0 {cl}

g51 0 s51 a0  0 {gm}
r51 s51 0 {rl}
c51 s51 0 {cl}
g52 0 s52 s51 0 {gm}
r52 s52 0 {rl}
c52 s52 0 {cl}
g53 0 s53 s52 0 {gm}
r53 s53 0 {rl}
c53 s53 0 {cl}
g54 0 s54 s53 0 {gm}
r54 s54 0 {rl}
c54 s54 0 {cl}
g55 0 s55 s54 0 {gm}
r55 s55 0 {rl}
c55 s55 0 {cl}

* five current mirrors of 3 into a 50 Ohm load
iin 0  n0 dc 0 ac 1
v0  n0 0  0
f1  0  n1 v0 3
v1  n1 0  0
f2  0  n2 v1 3
v2  n2 0  0
f3  0  n3 v2 3
v3  n3 0  0
f4  0  n4 v3 3
v4  n4 0  0
f5  0  out v4 3
rload out 0 50

.control
op
let pole_hz     = 1 / (2 * pi * @r11[resistance] * @c11[capacitance])
let stage_gain  = @g11[gain] * @r11[resistance]
let mirror_gain = @f1[gain]
let load_ohm    = @rload[resistance]
echo "pole_hz = $&pole_hz"
echo "stage_gain = $&stage_gain"
echo "mirror_gain = $&mirror_gain"
echo "load_ohm = $&load_ohm"

ac dec 4000 100k 1g
let a_r_ohm = vm(out)[0]
let gain_5  = vm(s55)[0]
echo "a_r_ohm = $&a_r_ohm"
echo "gain_5 = $&gain_5"

* -3 dB of each cascade against its own low-frequency gain
let target1 = vm(s11)[0] / sqrt(2)
let target2 = vm(s22)[0] / sqrt(2)
let target5 = vm(s55)[0] / sqrt(2)
meas ac f1 when vm(s11) = $&target1 fall = 1
meas ac f2 when vm(s22) = $&target2 fall = 1
meas ac f5 when vm(s55) = $&target5 fall = 1
echo "f1_hz = $&f1"
echo "f2_hz = $&f2"
echo "f5_hz = $&f5"
.endc
.end
