* equations_shot: shot noise of a junction carrying 1 nA
* ============================================================================
* equations_shot.sp      Shot noise against the Eq. 8 dark-current term
* ============================================================================

.temp 27
.model dark d(is=1e-15 n=1 rs=0 kf=0)

* 1 nA into the junction
idark 0 a dc 1n ac 1
d1    a 0 dark

.control
op
let current_a = @d1[id]
echo "current_a = $&current_a"

* input-referred, so the junction's own conductance drops out
noise v(a) idark lin 1 1k 1k
let frequency_hz = frequency
let input_a2_hz  = inoise_spectrum^2
echo "frequency_hz = $&frequency_hz"
echo "input_a2_hz = $&input_a2_hz"
.endc
.end
