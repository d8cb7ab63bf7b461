* toy preamplifier for the calibration cases
* ============================================================================
* toy.spice              Ideal stand-in for the strip, codes to load current
* ============================================================================

* The load current is 100 uA x (offset code - cross) plus the input current
* times a gain of gain0 dB at gain code 0 that rises step dB a code, with the
* sign of the strip's five inverting stages. IN sees 1 Ohm, so v(in) is the
* input current. G1 stands still for the guard.

.subckt preamp IN OUT IREF OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 GAIN3 VDDA VDDO VSSA VSSO
rin   in vssa 1
riref iref vssa 10k
vg1   g1 vssa 0.6
bcode co vssa v = (v(ofs0) + 2*v(ofs1) + 4*v(ofs2) + 8*v(ofs3) + 16*v(ofs4)) / {vdd}
bgain cg vssa v = (v(gain0) + 2*v(gain1) + 4*v(gain2) + 8*v(gain3)) / {vdd}
bout  vsso out i = 100u * (v(co) - {cross}) - pow(10, ({gain0} + {step} * v(cg)) / 20) * v(in)
.ends
