* equations_garbled: a deck with an unreadable line and a measurement that never happens
* ============================================================================
* equations_garbled.sp   Deck that the ngspice helper must refuse
* ============================================================================

iin 0 x dc 0 ac 1
rload x 0 banana
cload x 0 1p

.control
ac dec 10 1k 1g
meas ac f3db when vm(x) = 1e9 fall = 1
echo "f3db_hz = $&f3db"
.endc
.end
