* chain: five-stage preamplifier with ideal bias, offset search and figures
* ============================================================================
* chain.sp               Five-stage chain, offset search, figures
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd   vdd   0 {vdd}
vddb  vddb  0 {vdd}
vddr  vddr  0 {vdd}
vterm vterm 0 {vdd/2}

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* Each half has its own PBIAS, as in the block.
xpba pba vddb 0 pbias_replica
xpbo pbo vddb 0 pbias_replica
xnb  nb  vddb 0 nbias_replica
xvc  vcas vddb 0 vcas_replica

* ----------------------------------------------------------------------------
* Input, offset DAC stand-in, load
* ----------------------------------------------------------------------------

iin   0 in dc 0 ac 1
cin   in 0 0.5p
idac  0 in dc 0

rload out load 50
vload load vterm 0

* ----------------------------------------------------------------------------
* Five stages
* ----------------------------------------------------------------------------

xs1 in x2  vdd 0 pba nb vcas stage
xs2 x2 x3  vdd 0 pba nb vcas stage
xs3 x3 x4  vdd 0 pba nb vcas stage
xs4 x4 x5  vdd 0 pbo nb vcas stage
xs5 x5 out vdd 0 pbo nb vcas stage

* ----------------------------------------------------------------------------
* Mirror ratio copy, output drain held at the input's
* ----------------------------------------------------------------------------

irat   vddr xr {ib}
erat   yrs 0 xr 0 1
vrat   yrs yr 0
xratio xr yr vddr 0 nb vcas core

.control
set noaskquit

* ----------------------------------------------------------------------------
* Offset search: coarse and fine sweeps of the DAC stand-in
* ----------------------------------------------------------------------------

* A failed crossing leaves the figure empty, which the tables flag.
dc idac -20u 20u 50n
let iload = i(vload)
meas dc ioffc when iload=0
let lo = ioffc - 0.25u
let hi = ioffc + 0.25u
dc idac $&lo $&hi 2n
let iload = i(vload)
meas dc ioff when iload=0
echo "fig offset_ua = $&ioff"
alter idac dc = $&ioff
set ioff_found = $&ioff

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let idd = -i(vdd)
let ratio = i(vrat) / i(v.xratio.vn1) / 3
let n1min = 1
let hdmin = 9
foreach s 1 2 3 4 5
  let n1 = i(v.xs{$s}.xcore.vn1)
  if n1 < n1min
    let n1min = n1
  end
  let hpin = abs(@m.xs{$s}.xpin1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs{$s}.xpin1.msky130_fd_pr__pfet_01v8[vdsat])
  let hpout = abs(@m.xs{$s}.xpout1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xs{$s}.xpout1.msky130_fd_pr__pfet_01v8[vdsat])
  if hpin < hdmin
    let hdmin = hpin
  end
  if hpout < hdmin
    let hdmin = hpout
  end
end
let vx1 = v(in)
let vg1 = v(xs1.xcore.g)
let vd1 = v(xs1.xcore.d1)
let vd4 = v(xs1.xcore.d4)
let vdsp = v(vdd) - v(in)
let vdsatp = abs(@m.xs1.xpin1.msky130_fd_pr__pfet_01v8[vdsat])
let vcasv = v(vcas)
echo "fig idd_ma = $&idd"
echo "fig ratio = $&ratio"
echo "fig n1min_ua = $&n1min"
echo "fig headroom_v = $&hdmin"
echo "fig x1_v = $&vx1"
echo "fig g1_v = $&vg1"
echo "fig d1_v = $&vd1"
echo "fig d4_v = $&vd4"
echo "fig vsd_pin_v = $&vdsp"
echo "fig vdsat_pin_v = $&vdsatp"
echo "fig vcas_v = $&vcasv"

* ----------------------------------------------------------------------------
* Current gain and bandwidth
* ----------------------------------------------------------------------------

ac dec 40 1meg 3g
let gdb = db(i(vload))
meas ac gain_db find gdb at=1meg
let g3 = gain_db - 3
meas ac bw when gdb=g3 fall=1
meas ac gmax max gdb
let peak = gmax - gain_db
echo "fig gain_db = $&gain_db"
echo "fig bw_hz = $&bw"
echo "fig peaking_db = $&peak"

* ----------------------------------------------------------------------------
* Input-referred noise, 1 kHz to 100 MHz
* ----------------------------------------------------------------------------

noise v(out) iin dec 20 1k 100meg 1
echo "fig noise_a = $&inoise_total"

* ----------------------------------------------------------------------------
* PSRR at 1 MHz, 1 V ac on every supply of the block
* ----------------------------------------------------------------------------

alter iin acmag = 0
alter vdd acmag = 1
alter vddb acmag = 1
ac lin 1 1meg 1meg
let psrr = -db(v(out))
echo "fig psrr_db = $&psrr"
alter vdd acmag = 0
alter vddb acmag = 0
alter iin acmag = 1

* ----------------------------------------------------------------------------
* Offset code rounded to the DAC's LSB
* ----------------------------------------------------------------------------

* Code 16 adds nothing, so the DAC reaches +16 LSB and -15 LSB.
let steps = floor($ioff_found / lsb + 0.5)
if steps > 16
  let steps = 16
end
if steps < -15
  let steps = -15
end
let idac_held = steps * lsb
echo "fig held_ua = $&idac_held"
alter idac dc = $&idac_held
set held_found = $&idac_held
op
let n1min = 1
foreach s 1 2 3 4 5
  let n1 = i(v.xs{$s}.xcore.vn1)
  if n1 < n1min
    let n1min = n1
  end
end
echo "fig n1min_held_ua = $&n1min"
ac lin 1 1meg 1meg
let gh = db(i(vload))
echo "fig gain_held_db = $&gh"

* ----------------------------------------------------------------------------
* Held code at -40 C and 85 C (trimmed at 27 C)
* ----------------------------------------------------------------------------

if drift > 0
  foreach t -40 85
    option temp=$t
    op
    let n1min = 1
    foreach s 1 2 3 4 5
      let n1 = i(v.xs{$s}.xcore.vn1)
      if n1 < n1min
        let n1min = n1
      end
    end
    echo "fig n1min_t$t = $&n1min"
    ac dec 40 1meg 3g
    let gdb = db(i(vload))
    meas ac gaint find gdb at=1meg
    let g3 = gaint - 3
    meas ac bwt when gdb=g3 fall=1
    echo "fig gain_t$t = $&gaint"
    echo "fig bw_t$t = $&bwt"
    let lo = $ioff_found - 4u
    let hi = $ioff_found + 4u
    dc idac $&lo $&hi 20n
    let iload = i(vload)
    meas dc iofft when iload=0
    echo "fig offset_t$t = $&iofft"
    alter idac dc = $held_found
  end
end
.endc
