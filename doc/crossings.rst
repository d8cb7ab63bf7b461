==============================================================================
Ratios and the preamplifier at the supply and temperature crossings
==============================================================================

1 Design
========

Each mirror and cascode mirror of the project has a ratio bench that simulates
the extracted view of the cell and the project's own netlist of the same cell
in one deck. Each input unit is fed 10 uA and the output drain is held at the
input drain's voltage. For a cascode mirror, CAS is driven 0.4 V beyond IN,
away from the supply, and held at the rail where that point lies outside
0 V to VDD. The bench prints error_pct = 100 (ratio_extracted /
ratio_netlist - 1), the input gate-source voltage vgs_v of the extracted view
and, for a cascode mirror, the drain-source voltage vds_mid_v of the input
mirror device in the netlist view.

This study runs the same benches at five crossings of process, supply,
temperature and parasitic corner, with a limit of +-1.0 % on error_pct at each
of them. It is a study and signs nothing off. Its configuration has its own
corners and does not include the locked limits, and it is run by hand with
``make crossings``. Continuous integration never runs it, and the sign-off
corners of the primitives stay tt, ss and ff. The cells are extracted with
parasitics "rc".

The cells of the study are given in the table below. The area is the cell's
prBoundary as reported in CELL.area_um2 by the run of Section 3.

======================== ============= ============ ================ ======= ===== ==========
Cell                     Device        Unit W x L   Cascode W x L    Fingers Ratio Area
                                       (um)         (um)             per             (um2)
                                                                     unit
======================== ============= ============ ================ ======= ===== ==========
mirror_n_1to3            nfet_01v8     2 x 1                               2 1:3        54.69
mirror_p_1to3            pfet_01v8     8 x 1                               2 1:3        95.70
cascode_n_1to3           nfet_01v8     2 x 1        2 x 1                  2 1:3       111.58
cascode_p_1to3           pfet_01v8     8 x 1        8 x 1                  2 1:3       195.02
size_mirror_n_1to1_w0p42 nfet_01v8     0.42 x 0.15                         1 1:1         7.86
size_mirror_p_1to2_w1    pfet_01v8     1 x 0.5                             1 1:2        18.91
size_mirror_n_2to3_w4    nfet_01v8     4 x 0.5                             2 2:3        50.69
size_mirror_p_1to8_w2    pfet_01v8     2 x 1                               1 1:8        76.23
size_mirror_n_1to8_w10   nfet_01v8     10 x 1                              4 1:8       273.44
size_mirror_p_1to1_w10   pfet_01v8     10 x 2                              2 1:1       116.29
size_mirror_nlvt_1to4_w2 nfet_01v8_lvt 2 x 0.5                             2 1:4        41.04
size_mirror_p_2to3_w3    pfet_01v8     3 x 0.35                            3 2:3        47.20
size_cascode_n_1to2_w1   nfet_01v8     1 x 0.5      1 x 0.5                1 1:2        40.29
size_cascode_p_1to1_w4   pfet_01v8     4 x 1        2 x 0.5                2 1:1        80.04
======================== ============= ============ ================ ======= ===== ==========

2 Corners
=========

The crossings are given in the table below. The typical corner tt is the one
that an analog configuration needs, and the other four combine a process
corner with a supply, temperature or parasitic corner that the sign-off
corners do not reach.

========= ======= ======= ======== ====== ======
Corner    Process VDD (V) Temp (C) Res    Cap
========= ======= ======= ======== ====== ======
tt        tt      1.80        27
ss_cold   ss      1.62       -40
ff_hot    ff      1.62        85
ss_lowrc  ss      1.62        85   low    low
ff_highrc ff      1.98       -40   high   high
========= ======= ======= ======== ====== ======

The res and cap settings select the PDK's resistor and capacitor models. The
extracted wiring is written as plain resistors and capacitors at Magic's
values, which these settings do not scale, and the bench is a DC operating
point. For this reason ss_lowrc and ff_highrc give exactly the figures of the
ss and ff sign-off corners, which have the same process, supply and
temperature.

3 Run
=====

Every figure of this report comes from one run of ``make crossings``, which
builds the views and then calls ``signoff run signoff/crossings.toml``
(signoff 1.6c). The run was made on 2026-12-23 at 04:27 UTC on the tree that
adds the unit arrays, guard rings and the size list, with the cascode bench's
CAS held inside the rails. The vgs_v and vds_mid_v figures were read from the
command log of each bench and corner. The last line of the run was::

   SIGNOFF PASS crossings: 6 passed; not applicable: rebuilt, goals, faults

DRC, LVS, extraction and the LEF check passed for all 14 cells, and all 14
ratio rows were met at all five crossings. No mismatch was simulated.

4 Ratio error
=============

The error of the extracted ratio against the netlist's, in percent, is given in
the table below for each cell and crossing. The limit is +-1.0 % everywhere.

======================== ========= ========= ========= ========= =========
Cell                            tt   ss_cold    ff_hot  ss_lowrc ff_highrc
======================== ========= ========= ========= ========= =========
mirror_n_1to3              -0.0037   -0.0043   -0.0033   -0.0030   -0.0047
mirror_p_1to3              -0.0047   -0.0053   -0.0043   -0.0040   -0.0057
cascode_n_1to3             -0.0170   -0.0163   -0.0187   -0.0190   -0.0167
cascode_p_1to3             -0.0113   -0.0140   -0.0117   -0.0117   -0.0113
size_mirror_n_1to1_w0p42    0.0000    0.0000    0.0000    0.0000    0.0000
size_mirror_p_1to2_w1       0.5775    0.6210    0.5560    0.5220    0.6595
size_mirror_n_2to3_w4      -0.0127   -0.0147   -0.0113   -0.0113   -0.0153
size_mirror_p_1to8_w2       0.0822    0.0903    0.0775    0.0747    0.0933
size_mirror_n_1to8_w10      0.0055    0.0064    0.0049    0.0049    0.0064
size_mirror_p_1to1_w10      0.0010    0.0010    0.0010    0.0010    0.0010
size_mirror_nlvt_1to4_w2    0.1378    0.1560    0.1278    0.1215    0.1632
size_mirror_p_2to3_w3       0.0800    0.0873    0.0753    0.0713    0.0927
size_cascode_n_1to2_w1      0.3115    0.3625    0.2840    0.2590    0.3890
size_cascode_p_1to1_w4      0.0060    0.0190    0.0060    0.0070    0.0050
======================== ========= ========= ========= ========= =========

Every entry is met. The largest error is 0.6595 % (size_mirror_p_1to2_w1 at
ff_highrc), which leaves 0.34 % of margin. That cell has a lone input finger
at one end of the row, as has the mirror row of size_cascode_n_1to2_w1. The
input finger shares its source region with an output finger, so that region
carries 20 uA, while the other output finger has a source region of its own
beside the dummy that carries 10 uA. The ff_highrc deck of the run, run again
with the source nodes printed, puts the shared source 4.26 mV below the supply
and the lone one 2.30 mV below it. The second output finger therefore gets
about 2 mV more gate drive and the ratio reads high. The mirror row of
size_cascode_n_1to2_w1 shows the same, with 1.48 mV against 0.83 mV above
ground. The error follows the contact and local interconnect resistance of
the source regions, not the connectivity.

Three mirrors with a lone input finger (size_mirror_n_1to1_w0p42,
size_mirror_p_1to2_w1 and size_mirror_p_1to8_w2) failed DRC and LVS before
this run. The mcon that ties the mirror gates to the input drain was placed at
the row end, beyond the local interconnect of the gate bar, so the gates
floated. The mirror generator now carries the bar's local interconnect out
under that mcon. The views of every other cell are unchanged.

5 Operating points
==================

The input gate-source voltage vgs_v of the extracted view, in volts, is given
in the table below.

======================== ========= ========= ========= ========= =========
Cell                            tt   ss_cold    ff_hot  ss_lowrc ff_highrc
======================== ========= ========= ========= ========= =========
mirror_n_1to3               0.7958    0.8476    0.7486    0.8026    0.7955
mirror_p_1to3               1.1755    1.2778    1.0823    1.1119    1.2494
cascode_n_1to3              0.8029    0.8540    0.7561    0.8112    0.8012
cascode_p_1to3              1.1793    1.2819    1.0866    1.1163    1.2528
size_mirror_n_1to1_w0p42    0.8774    0.9857    0.7828    0.9361    0.8400
size_mirror_p_1to2_w1       1.3064    1.4112    1.2031    1.2653    1.3555
size_mirror_n_2to3_w4       0.7116    0.7689    0.6635    0.7045    0.7293
size_mirror_p_1to8_w2       1.3599    1.4457    1.2778    1.3168    1.4096
size_mirror_n_1to8_w10      0.6578    0.7146    0.6110    0.6477    0.6781
size_mirror_p_1to1_w10      1.2559    1.3473    1.1714    1.1975    1.3224
size_mirror_nlvt_1to4_w2    0.6548    0.7191    0.5982    0.6651    0.6539
size_mirror_p_2to3_w3       1.0631    1.1899    0.9445    1.0009    1.1377
size_cascode_n_1to2_w1      0.8459    0.8923    0.8041    0.8642    0.8362
size_cascode_p_1to1_w4      1.2475    1.3471    1.1579    1.1931    1.3107
======================== ========= ========= ========= ========= =========

The drain-source voltage vds_mid_v of the input mirror device of each cascode
mirror, in the netlist view and in volts, is given in the table below.

======================== ========= ========= ========= ========= =========
Cell                            tt   ss_cold    ff_hot  ss_lowrc ff_highrc
======================== ========= ========= ========= ========= =========
cascode_n_1to3              0.3332    0.3351    0.3318    0.3325    0.3347
cascode_p_1to3              0.3252    0.2778    0.3231    0.3231    0.3275
size_cascode_n_1to2_w1      0.3372    0.3374    0.3372    0.3382    0.3366
size_cascode_p_1to1_w4      0.3798    0.2672    0.3916    0.3768    0.3822
======================== ========= ========= ========= ========= =========

The bench sets CAS at IN - 0.4 V for a pfet cascode mirror, that is at
VDD - vgs_v - 0.4 V. At ss_cold that point lies below ground (-0.06 V for
cascode_p_1to3 and -0.13 V for size_cascode_p_1to1_w4, from the vgs_v of the
table above), so the bench holds CAS at 0 V there, as any bias circuit between
the rails would. The input mirror device then keeps only VDD less the
cascode's source-gate voltage, 0.278 V and 0.267 V, and the ratio still holds
within 0.02 %. A pfet cascode mirror at ss, -40 C and 1.62 V therefore works
with its cascode gate on ground, and has no headroom left for a larger
gate-source voltage. The nfet cascode mirrors keep CAS at most 1.29 V, below
the supply at every crossing, so their clamp is never reached.

6 Preamplifier strip
====================

The strip's calibrated benches trim, ac and noise run at the four crossings
beyond the sign-off corners, each over 40 mismatch samples, against the
binding limits of the specification (case S3 of "Design review findings and
their coverage", Section 4.1). The strip is extracted with parasitics "c", as
in its sign-off, and every run finds its own offset and gain codes before it
measures. The configuration is signoff/crossings_preamp.toml, the second run
of ``make crossings``. It has its own corners and limits, so it signs nothing
off.

The figures below come from one run of ``signoff run
signoff/crossings_preamp.toml`` on the views of commit 6da9bac (the same
views as commit 3d47906), made on 2026-12-24 from 05:35 UTC on six cores in
28 minutes (147 processor-minutes), beside a CI run pinned to the other two.
Its last line was::

   SIGNOFF PASS crossings_preamp: 6 passed; not applicable: rebuilt, goals, faults

The table gives the worst figure of each row over the 40 samples of each
crossing, the one nearest its limit. The offset is 3 sigma about the mean.

==========  ===================  ==========  =========  ========  =========
Row         Limit                ss_cold     ff_hot     ss_lowrc  ff_highrc
==========  ===================  ==========  =========  ========  =========
gain        46.7 to 48.7 dB      48.279      48.104     48.258    48.090
offset      +-2.0 uA             0.322       -0.351     0.356     0.366
bandwidth   at least 100 MHz     142.94      112.84     109.51    156.18
noise       at most 200 nA       71.51       84.17      82.93     74.50
==========  ===================  ==========  =========  ========  =========

Every row is met at every crossing. The bandwidth is the thin one, as at the
sign-off corner ss. It is least at 85 C and 1.62 V, with 109.51 MHz at ss
with low res and cap and 112.84 MHz at ff, so the slow corner's margin comes
from temperature and supply as much as from process. The gain is highest
slow and cold, 0.42 dB under the upper limit, because the search aims at
48.1 dB. The run on the views of commit 6bf291d, before the trim's partners,
CX of 0.28 pF and stage 5 at 73 uA, gave 101.52 MHz at ss_lowrc and
103.53 MHz at ff_hot.

7 Open items
============

No cell missed a row at any crossing, so the study adds no row to the pending
list and no case to the sign-off configurations. The preamplifier's crossing
run of case S3 is the one of Section 6.
