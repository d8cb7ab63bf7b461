* equations_no_crossing: a deck that runs but whose measurement finds no crossing
* ============================================================================
* equations_no_crossing.sp  Deck whose figure the helper must refuse
* ============================================================================

iin   0 x dc 0 ac 1
rload x 0 1k
cload x 0 1p

.control
ac dec 10 1k 1g
meas ac f3db when vm(x) = 1e9 fall = 1
echo "f3db_hz = $&f3db"
.endc
.end
