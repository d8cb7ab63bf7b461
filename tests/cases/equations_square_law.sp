* equations_square_law: level 1 device for the KP form of Eq. 2 and the Eq. 8 channel terms
* ============================================================================
* equations_square_law.sp  Square-law gm, thermal and capacitance noise
* ============================================================================

.temp 27

* SPICE KP is mu Cox, twice the KP of Eq. 2
.model nsquare nmos level=1 kp=200u vto=0.4 lambda=0

* gate bias through a noiseless resistor, input current into C_T
vbias bias 0 dc 0.6
rbias bias g  1g noisy=0
ct    g    0  0.5p
iin   0    g  dc 0 ac 1

* device with its drain held, drain current as a voltage
vd     d     0 dc 0.9
m1     d     g 0 0 nsquare w=10u l=1u
hsense sense 0 vd 1

.control
op
let gm_s     = @m1[gm]
let ids_a    = @m1[id]
let w_m      = @m1[w]
let l_m      = @m1[l]
let kp_spice = @nsquare[kp]
let ct_f     = @ct[capacitance]
echo "gm_s = $&gm_s"
echo "ids_a = $&ids_a"
echo "w_m = $&w_m"
echo "l_m = $&l_m"
echo "kp_spice = $&kp_spice"
echo "ct_f = $&ct_f"

noise v(sense) iin lin 1 100meg 100meg
let frequency_hz     = frequency
let drain_a2_hz      = onoise_spectrum^2
let input_a2_hz      = inoise_spectrum^2
echo "frequency_hz = $&frequency_hz"
echo "drain_a2_hz = $&drain_a2_hz"
echo "input_a2_hz = $&input_a2_hz"
.endc
.end
