* equations_stage_pole: ideal stage input node with gm, Cgs and eight Cdb
* ============================================================================
* equations_stage_pole.sp  Pole of gm against Cgs + 8 Cdb
* ============================================================================

* input current
iin 0 x dc 0 ac 1

* diode conductance gm and the node capacitances
gdiode x 0 x 0 1m
cgs  x 0 100f
cdb1 x 0 25f
cdb2 x 0 25f
cdb3 x 0 25f
cdb4 x 0 25f
cdb5 x 0 25f
cdb6 x 0 25f
cdb7 x 0 25f
cdb8 x 0 25f

.control
op
let gm_s  = @gdiode[gain]
let cgs_f = @cgs[capacitance]
let cdb_f = @cdb1[capacitance]
echo "gm_s = $&gm_s"
echo "cgs_f = $&cgs_f"
echo "cdb_f = $&cdb_f"

ac dec 2000 1meg 100g
let low    = vm(x)[0]
let target = low / sqrt(2)
meas ac f3db when vm(x) = $&target fall = 1
echo "f3db_hz = $&f3db"
.endc
.end
