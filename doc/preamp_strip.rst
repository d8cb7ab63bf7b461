==============================================================================
Preamplifier strip
==============================================================================

1 Design
========

The strip, cell ``preamp``, places the signed-off cells side by side as
instances, read from left to right: the offset DAC and stage 1 inside a closed
p-tap guard ring on VSSA, stages 2 and 3, the bias, then stage 4 and stage 5
with the gain trim. Their tops lie on one line. The DAC, stages 1 to 3 and the
bias use VDDA and VSSA. Stages 4 and 5 use VDDO and VSSO and lie under the
substrate cut (81/53), so that their p taps and nfet bodies sit on a substrate
of their own, which extraction keeps apart from VSSA. Each cell brings its
own n-wells on its own VDD. The bias makes PBO from VDDO in its own n-well and
sinks every branch to VSSA, as in its own sign-off.

The strip routes on metal 3 and metal 4 only, over the cells, which use no
metal 4. Every port of a cell is labelled on a metal 2 track. A metal 3 riser
leaves each track through a via2 at an x where the cell has no metal 3 of
another net, and climbs or drops to a metal 4 track of its net. Tracks run
across the strip below the supply rails and share levels where their nets do
not overlap. IN leaves on its metal 4 track at the far left and OUT at the far
right. IREF and the code inputs drop on their risers to the bottom edge, where
they are labelled on metal 3. The four supplies are 4 um metal 4 rails along
the top, VDD above VSS, one pair for each half. The bias's VDDO reaches its
rail by a track and a riser at the left end of the output half.

The pins are the ones below, in the order of the netlist.

=======================  =========  ======================================
Pin                      Metal      Place
=======================  =========  ======================================
IN                       metal 4    left edge
OUT                      metal 4    right edge
IREF, OFS0 to OFS4,      metal 3    bottom edge
GAIN0 to GAIN3
VDDA, VSSA               metal 4    rails over the input half
VDDO, VSSO               metal 4    rails over the output half
=======================  =========  ======================================

OUT is returned through its 50 Ohm load to a DC termination at VDDO/2, as in
every bench of the project, because a load returned to ground leaves stage 5's
output branch (N4A under N5) without headroom and the strip fails there.

2 Floorplan and area
====================

The table gives each instance's place and box, as printed by
``mirrorkit strip`` on commit ff33af3. The strip's area is its prBoundary,
which signoff reports as ``preamp.area_um2``. The DAC and stage 1 sit inside
the guard ring, whose top side carries tap and li only over stage 1, so
that the ring keeps under the top of the other cells. Each gap between cells
is worked out from the spacing rules of the layers on the two facing edges.

==========  ===============  ========  ========  ========  ========  ==========
Instance    Cell             x (um)    y (um)    Width     Height    Area (um2)
==========  ===============  ========  ========  ========  ========  ==========
dac         preamp_dac       1.230     0.965     58.315    53.215    3103.2
stage1      preamp_stage     59.770    0.995     32.450    54.160    1757.5
stage2      preamp_stage     93.775    1.250     32.450    54.160    1757.5
stage3      preamp_stage     126.550   1.250     32.450    54.160    1757.5
bias        preamp_bias      159.380   2.085     62.390    53.325    3326.9
stage4      preamp_stage     223.170   1.250     32.450    54.160    1757.5
stage5      preamp_stage5    255.945   1.730     89.420    53.680    4800.1
strip       preamp           0         0         345.365   55.410    19136.7
==========  ===============  ========  ========  ========  ========  ==========

The next table sets the drawn areas against the budget of the architecture
(Section 7.5). Stage 5 is counted as a stage and its trim as the rest of
preamp_stage5. The ring, the gaps, the rails and the tracks are the strip's
area less its cells.

==============================  ==============  ===============
Part                            Drawn (um2)     Budget (um2)
==============================  ==============  ===============
five stages                     8787.5          10250
gain trim with its partners     3042.6          1000
offset DAC                      3103.2          1500
bias                            3326.9          1500
ring, rails and routing         876.5           3500
total                           19136.7         17750
==============================  ==============  ===============

The strip keeps 863 um2 in hand against the area row of 20000 um2, and
263 um2 against the 19400 um2 that the plan asks for. The table gives the
steps from the strip of commit 912d18d, 348.485 x 57.360 um and 19989.1 um2,
each from ``mirrorkit strip`` on its commit.

============================================================  ========  ============
Step                                                          Commit    Area (um2)
============================================================  ========  ============
stage 5's code tracks on one level under the channel, stage   d6badc8   19731
5 54.16 um high
gaps between cells from the spacing rules, the substrate cut  f14b0c3   19386
inside the gap after the bias
ring's bottom side 0.27 um under stage 1's tap                0f7fcca   19263
stage 5 at 73 uA, 89.42 x 53.68 um, and its P placed over     0bb9cbe   19500
the trim's tracks
ring's top side with tap and li only over stage 1             c1f91bf   19206
IN, OUT and the rails ending at the ring and at stage 5       960f8ae   19137
instead of 1 um from the edges
============================================================  ========  ============

Before that, three attempts brought the first strip of 27786 um2 (commit
0cbf792) to the area row: stage 5 and its trim drawn as stacks with metal 3
columns over the parts (21722 um2), the bias with its tracks over the
decoupling capacitors (20547 um2), and the ringed cells under the top with
closer cells and pins (19989 um2). The DAC and the bias are still twice their
budgets, the bias mostly in its decoupling capacitors (2 x 336 um2 of pfet
gate and 380 um2 of nfet gate). A diode of 35 fingers for the DAC's LSB would
have made the bias 3.0 um taller than the strip, about 1050 um2 more, so the
LSB is set by the NDAC feed's width instead ("Preamplifier stage and bias
cells", Section 7.4).

3 Rails
=======

Wiring resistance is not extracted (Section 1), so the rails are sized by a
calculated drop of less than 5 mV at full current. ``mirrorkit strip``
computes the table from the drawn rails and risers. Each rail is fed at its
labelled end. Every instance draws its share of 2.0 mA, the supply row's
limit, in proportion to its design current (a stage 310 uA, stage 5 with the
trim at its highest code 440 uA, the bias 152.5 uA, the DAC 6.5 uA), through
its own risers to the rail. Metal 3 and metal 4 are taken at 0.047 ohm a
square, and via2 and via3 at 3.41 ohm a cut, the values of the kit's Magic
technology file, and the table is the one printed on commit ff33af3. The drop of a riser is the rail's drop at its foot plus its
current through the riser's metal and cuts. The drop inside each cell was
part of that cell's extraction with parasitics "rc" and is not counted here.

=====  ===========  ==========  ========  ============  ==========  ========
Rail   Length (um)  Width (um)  R (ohm)   Current (uA)  Drop (mV)   Worst
=====  ===========  ==========  ========  ============  ==========  ========
VDDA   221.8        4.00        2.606     1113.6        2.173       stage3
VSSA   221.8        4.00        2.606     1201.8        2.913       stage3
VDDO   122.2        4.00        1.436     886.4         0.953       stage4
VSSO   122.2        4.00        1.436     815.7         1.430       stage4
=====  ===========  ==========  ========  ============  ==========  ========

The calculation is held against Magic. The drawn VDDA rail, written alone into
a GDS with a label at each end, extracts with ``extract do resistance`` to a
lumped resistance that Magic rounds to whole ohms, which agrees with the
table's resistance within that rounding (test
``magic_extracts_the_calculated_rail_resistance``). The drop itself is held to
a hand calculation of one rail with two risers (test
``rail_drop_matches_a_hand_calculation``), and every drawn rail is tested to
stay under 5 mV.

4 Layout check
==============

``mirrorkit check-layout GDS`` reads the GDS with gds21, flattens it and joins
tap, local interconnect, metal 1 to metal 4 and their cuts. An n tap joins its
n-well, and a p tap joins the substrate, where each region of the substrate
cut is a substrate of its own. The check fails when two of VDDA, VDDO, VSSA
and VSSO are joined, and when no single p-tap loop on VSSA encloses every
device of the instances that touch IN (the DAC and stage 1). A shape, layer,
label or record that it cannot read fails it too. ``make test`` runs it on the
built strip. Its verdict on joined rails is held against KLayout's own
connectivity from ``klayout.db`` on the same files (test
``check_layout_klayout.py`` through ``tests/check_layout.rs``).

5 Sign-off
==========

The strip is extracted with parasitics "c" because of the split substrate.
The preamplifier's configuration runs ngspice with KLU (``options = "klu"``
under ``[spice]``), which solves the extracted netlists about four times
faster than Sparse 1.3. On the stage-5 trim deck of one sample it gave the
same figures to six digits in 24 s against 91 s. ngspice 45 runs no noise
analysis under KLU, so the noise sweeps of the noise and eye benches go back
to Sparse 1.3 in their sessions. The held figures are printed by the ac bench
in its own session, which saves a read of the strip for each sample.

The run of record for the figures of Sections 5, 6 and 8 is a CI run on a
clean clone of commit 6da9bac, ``CI=true bash .ci/run`` on all eight cores of
the machine. It ended green, with SIGNOFF PASS for the primitives and
SIGNOFF OPEN for the preamplifier, every failure on the pending list. The
table gives its steps beside runs pinned to two cores (``taskset -c 2,3``):
commit 3d47906 (the same code and views, with later docs), which had the
crossing run and then another CI run on the other six cores beside it, and
commits 2a77acf and 494c37b before this margins step.

================================  ==========  ==========  ==========  ==========
Step                              6da9bac     3d47906     2a77acf     494c37b
                                  8 cores     2 cores     2 cores     2 cores
                                  (s)         (s)         (s)         (s)
================================  ==========  ==========  ==========  ==========
install                           2           1           1           2
cargo test                        68          172         115         131
the primitives                    21          86          66          90
preamplifier sign-off             1497        4078        2541        2761
of which the spec rows            934         3515
of which the faults               561         562         416         496
whole CI run                      1589        4339        2723        2984
================================  ==========  ==========  ==========  ==========

On two cores the CI run now takes 72 minutes, over the 60 minutes that the
plan holds for two cores (design review E3). The runs beside it slowed it by
an amount that was not measured apart, but the benches' own time grew too
(Section 5.1).

The faults below are planted by signoff in a copy of the project, one at a
time. Each patch in tests/faults says in its first lines that it is a
deliberate test bug. All seven were caught in the run of record. In
two_fingers the offset of stage 1 is past the DAC's range, so the calibration
prints its one-line reason and the trim bench prints a gain of -82.4 to
-71.2 dB over the 40 samples, which the gain row judges. In
two_fingers_stage5 the trim makes stage 5's gain up at the top code, and
the search finds code 15 in all 40 samples, against at most 12 in the row
gain_code (3 to 6 over the samples and 3 to 9 at the corners without the
fault).

==================  =========================================  ==========================
Fault               Patch                                      Caught by
==================  =========================================  ==========================
input_short         IN joined to VSSA by a metal 3 jumper      lvs
drain_strap_open    N5's drains cut off their drain strap     lvs
ring_spacing        ring drawn 0.1 um from the cells          drc
rails_merged        VDDA and VDDO joined by metal 3            ``mirrorkit check-layout``
ring_broken         0.5 um gap in the ring's tap               ``mirrorkit check-layout``
two_fingers         stage 1 with a 1:2 N mirror                spec:gain
two_fingers_stage5  stage 5 with a 1:2 N mirror                spec:gain_code
==================  =========================================  ==========================

5.1 Bench times
---------------

The table gives the wall time of one run of each bench in the run of
record, from its command or deck to its log, with eight runs in parallel on
eight cores (the sampled rows run 40 samples at tt, the ac bench 40 more at
ss, and a bench with a row at the corners runs three more). The last column
is the median of the CI run on commit 2a77acf, with two runs in parallel.

========  =====  ===========  ==========  ===============  ==================
Bench     Runs   Median (s)   Max (s)     Sum (minutes)    2a77acf median (s)
========  =====  ===========  ==========  ===============  ==================
trim      43     14.8         23.2        10.5             8.0
ac        83     18.1         26.8        25.9             11.1
dc        46     12.3         19.4        9.8              8.4
noise     43     13.7         20.6        9.8              7.7
psrr      3      21.5         24.7        1.0              7.8
step      3      32.1         42.1        1.8              23.5
eye       3      298.8        303.2       14.3             153.9
offset    3      2.6          3.1         0.1              1.7
stage     43     6.1          7.2         4.3              3.6
bias      43     2.3          3.4         1.8              1.7
dac       43     16.6         26.4        12.5             10.6
trim5     43     38.0         47.9        27.8             19.8
========  =====  ===========  ==========  ===============  ==================

The runs add up to 120 minutes with eight in parallel, against 70 minutes
with two in parallel on commit 2a77acf. Part of the rise is the machine's
sharing of cores between parallel runs, which the two columns do not
separate, and part is the strip itself: stage 5 has twelve more N1 and N4A
fingers, and the dc bench runs three more times for the row
n1_worst_corners. About 6 s of each calibrated run is ngspice reading the
extracted strip with the kit's mismatch models, and the 15 search steps take
about 3 s. The stage-5 trim deck is the largest item, because each code's
operating point on the netlist with parasitics "rc" needs gmin stepping. A
100 GOhm shunt on every node saved 11 % of one trim run at ss and moved its
balance by 0.06 uA (run not kept), so the trim deck runs without it. The DAC
deck keeps its shunt, which halves its time at the codes above 15.

6 Calibrated figures
====================

Every binding row is measured on the extracted strip at the codes that
``mirrorkit calibrate`` finds for that corner or sample, in the same ngspice
session. The rows of signoff hold mismatch samples at tt only, so each binding
row and each held row has a twin of the project's own (NAME_corners) at tt, ss
and ff without samples. The table gives the worst figure of each row in the
run of record of Section 5 (commit 6da9bac).

==========================  ===================  ==================  ============  ========  ==================
Row                         Limit                Worst of samples    Where         Status    Worst of corners
==========================  ===================  ==================  ============  ========  ==================
gain                        46.7 to 48.7 dB      47.912 dB           sample 25     met       47.931 dB (ff)
bandwidth                   at least 100 MHz     129.82 MHz          sample 29     met       110.64 MHz (ss)
supply_current              at most 2.0 mA       1.817 mA            sample 10     met       1.769 mA (ss)
noise                       at most 200 nA       77.88 nA            sample 37     met       82.16 nA (ss)
offset (3 sigma)            +-2.0 uA             -0.354 uA           samples       met       -0.200 uA (ff)
area                        at most 20000 um2    19137 um2                         met
held_gain                   46.7 to 48.7 dB      47.831 dB           sample 25     met       47.587 dB (ss)
held_bandwidth              at least 100 MHz     112.69 MHz          sample 11     met       110.78 MHz (ss)
bandwidth_ss                at least 100 MHz     109.51 MHz          ss sample 15  met
held_gain_ss                46.7 to 48.7 dB      47.009 dB           ss sample 36  met
held_bandwidth_ss           at least 100 MHz     107.26 MHz          ss sample 11  met
n1_worst                    at least 47.0 uA     50.83 uA            sample 22     met       53.80 uA (ff)
gain_code                   at most 12           6                   sample 9      met       9 (ss)
psrr (stretch)              at least 30 dB                                         met       46.73 dB (ff)
peaking (stretch)           at most 3 dB                                           met       2.021 dB (tt)
overshoot (stretch)         at most 25 %                                           met       14.37 % (tt)
==========================  ===================  ==================  ============  ========  ==================

The gain search aims at 48.1 dB rather than the specification's 47.7 dB.
With the codes of 27 C held, the gain of the ss samples fell by up to
0.96 dB at -40 C and rose by up to 0.26 dB at 85 C (run on commit 3d93e63,
where held_gain_ss missed at 46.669 dB with a target of 47.8 dB). Taking the
largest code under 48.1 dB, about 0.23 dB a step, centres that spread in the
window of 46.7 to 48.7 dB. The trimmed gain at tt then lies between 47.91
and 48.16 dB.

The held bandwidth, 99.48 MHz at 85 C in sample 17 on commit 912d18d, is met
since G of stage 5 runs between its supply tracks (commit 6bf291d). In the
stage 5 of commit 912d18d the G track ran beside VCAS across the trim, and the
extraction put 21.9 fF between g5 and vcas, which fed stage 5 back into every
cascode of the chain. Between VDD and VSS it couples 16.5 fF to vcas, and at
tt the peaking fell from 1.38 dB to 1.06 dB and the bandwidth rose from
124.2 MHz to 126.1 MHz. Where the remaining 16.5 fF lies has not been
traced. The table gives the wiring capacitance of X and G of every stage in
the strip's extraction of the CI run on commit 2a77acf, with its largest
couplings. It was not taken again on the present strip. X of stage 1 is IN, X of stage k + 1 is Y of stage k (y1 to y4), and Y of
stage 5 is OUT.

=====  ===========  ===================================================
Net    Total (fF)   Largest couplings (fF)
=====  ===========  ===================================================
IN     88.9         VSSA 30.5, VDDA 14.8, y1 9.0, pba 7.8, ndac 7.5
y1     125.3        VDDA 37.2, pba 26.4, VSSA 14.9, D4 of stage 1 10.3
y2     124.5        VDDA 37.4, pba 26.4, VSSA 17.1, D4 of stage 2 10.3
y3     140.1        VDDA 25.4, pba 20.3, nbias 13.5, VDDO 12.8, vcas 11.9
y4     134.1        VDDO 39.4, pbo 29.7, VSSO 16.1, OUT 12.2
OUT    171.0        VDDO 51.3, pbo 29.0, VSSO 12.8, y4 12.2, vcas 11.6
g1     43.6         VSSA 20.4, VDDA 11.1, D4 of stage 1 4.7, nbias 3.0
g2     43.6         VSSA 20.1, VDDA 11.3, D4 of stage 2 4.7, nbias 3.1
g3     43.6         VSSA 20.1, VDDA 11.3, D4 of stage 3 4.7, nbias 3.1
g4     44.0         VSSO 20.1, VDDO 11.5, D4 of stage 4 4.7, nbias 3.1
g5     130.6        VSSO 63.7, VDDO 21.5, vcas 16.5, D4 of stage 5 4.7
=====  ===========  ===================================================

The couplings to vcas that remain are g5 (16.5 fF), y3 (11.9 fF), which
crosses the bias between stages 3 and 4, and OUT (11.6 fF), which stage 5
carries across its trim to the right edge. The capacitance of each net to its
own supplies loads the node but feeds nothing back.

The figures that signoff takes as printed are held against a second method
on the extracted strip of the CI run on commit 6da9bac at tt with the kit's
own library file and Sparse 1.3, in tests/preamp_benches_ngspice.rs. Those cases need the
extracted strip of a sign-off run, so ``cargo test`` passes them over, and
they were run with ``--ignored`` and STRIP_NETLIST set to that strip. All
seven passed, within the tolerances below, which each case asserts. The dc
case does not cover n1_worst_ua, which Section 6.3 holds to a hand
calculation. The offset code matched a sweep of all 32 codes at the same gain
code, and the gain, bandwidth, peaking and transimpedance matched a plain deck
with ``meas`` within 0.01 dB, 1 %, 0.05 dB and 0.1 %. The noise matched
``.noise`` in a plain deck within 1 % and its own integrated spectrum within
3 %. The supply current matched a plain operating point, and the least N1
current the current through the N1 cascodes. The psrr, the held gain at
-40 C and 85 C (now printed by the ac bench) and the overshoot matched plain
decks at the same codes.

6.1 Mid-code figures
--------------------

benches/preamp_offset.sp runs the extracted strip with the offset code at 16
and the gain code at 8 and no calibration. It prints the DC current into the
50 ohm load and refers it to the input through the signed current gain at
1 MHz. The table gives it on commit 0cbf792. The run on commit 912d18d gave
-0.268 to -0.336 uA of input offset, within 0.001 uA of it.

======  ===================  ===================  =================
Corner  Load current (uA)    Gain at 1 MHz (dB)   Input offset (uA)
======  ===================  ===================  =================
tt      76.75               48.84              -0.278
ss      67.44               48.04              -0.268
ff      95.07               49.03              -0.336
======  ===================  ===================  =================

The offset at the corners, without mismatch, is the systematic part. It lies
well inside the DAC's range of 6.1 uA or more each way, which the stretch row
offset_in_mid checks.


6.2 Bandwidth at ss over samples
--------------------------------

Signoff's sampled rows run at tt, and the bandwidth is thinnest at ss. The
row bandwidth_ss therefore runs the ac bench over 40 samples at ss, and the
rows held_gain_ss and held_bandwidth_ss read the held figures of the same
runs. The plan asks for the mean bandwidth at ss to sit 4 sigma above
100 MHz (design review E6). The table gives the steps tried, each from
``signoff sim signoff/preamp.toml ac --corner ss --samples 40`` or a whole
sign-off on the tree named, with the seeds of the sign-off, except the first
line, which is the review's own run with other seeds and with codes found by
a sweep of every code.

==================================  ========  ========  ========  ==========  ============
Tree                                Least     Mean      Sigma     Mean less   Peaking at
                                    (MHz)     (MHz)     (MHz)     100 MHz     tt (dB)
                                                                  in sigma
==================================  ========  ========  ========  ==========  ============
commit 192eaaa (review E6)          100.53    102.54    1.22      2.1         1.38
G5 between the supply tracks        101.52    104.08    1.37      2.99        1.06
(commit 6bf291d)
and CX of 7 fingers, 0.26 pF        107.34    110.42    1.45      7.2         1.87
and CX of 5/0.87 um, 0.28 pF        104.81    107.73    1.22      6.35        1.45
(commit 1e5792b)
trim partners of 14/1.4 um and      104.64    107.59    1.51      5.03        1.48
CX of 0.28 pF (commit 73a5d34)
and stage 5 at 73 uA                109.48    111.65    1.13      10.3        1.91
(commit 0bb9cbe)
run of record (commit 6da9bac)      109.51    111.93    1.31      9.1         2.02
==================================  ========  ========  ========  ==========  ============

CX of 0.28 pF first met the plan's 4 sigma on commit 1e5792b, but it changes
the extracted netlist of every stage, and with it the order of the devices
and so the mismatch draws of each sample. With those draws the sampled row
trim_balance missed in 4 of 40 samples (3.70 uA against 3 uA). The trim's
partners were then redrawn to track their segments ("Preamplifier stage and
bias cells", Section 8.2), after which CX of 0.28 pF kept trim_balance at
2.55 uA or less over 40 samples. Stage 5 at 73 uA (Section 6.3) raised the
bandwidth at ss by about 4 MHz. Its larger N1 lowers the impedance at X of
stage 5, which is the likely cause, but it was not traced. The peaking at tt rose to 2.02 dB, under the stretch row's
3 dB, and the overshoot to 14.4 %.

The table gives the ac bench's figures over the 40 samples at ss in the run
of record. doc/ss_histogram.svg, written by doc/ss_histogram.py from the
command logs of those runs, draws their distributions.

==================  ===========  ===========  ===========  ===========
Figure              Least        Mean         Greatest     Sigma
==================  ===========  ===========  ===========  ===========
bandwidth (MHz)     109.51       111.93       113.94       1.31
gain (dB)           47.928       48.078       48.258       0.080
peaking (dB)        1.282        1.490        1.708        0.098
==================  ===========  ===========  ===========  ===========

Both held twins at ss are met. With the codes found at 27 C held at -40 C the
least gain is 47.009 dB (sample 36), and held at 85 C the least bandwidth is
107.26 MHz (sample 11). The ac bench was held once against a plain deck with
``meas`` at ss sample 1 and its codes (the case ac_figures_against_meas run
with STRIP_HEADER, STRIP_VDD and STRIP_TEMP set to that sample's run folder,
on the strip of commit 1e5792b). The gain matched to every printed digit, the
bandwidth within 0.002 MHz of 108.124 MHz, the peaking within 0.004 dB and
the transimpedance to every digit.

6.3 Stage 5 at the worst residual
---------------------------------

The offset search leaves a residual of up to half the largest DAC step at
IN, and stage 5's N1 moves by the gain of stages 1 to 4 times that residual.
The dc bench therefore cancels the residual that the search left, through
the signed 1 MHz gain, and draws half the largest DAC step over the samples
of preamp_dac, 0.260 uA, from IN, the sense that starves stage 5 (design
review E1). It prints the IN current it applies (worst_in_ua) and stage 5's
N1 there (n1_worst_ua), beside stage 5's N1 at the codes found
(n1_stage5_ua). The rows n1_worst and n1_worst_corners hold n1_worst_ua at
47.0 uA or more, 0.1 I_B plus 81 x 0.5 uA, so that the eye's 1 uA with its
average cancelled never cuts N1 off.

With stage 5 at 65 uA the row read 43.2 to 45.4 uA at the corners
(``signoff sim`` of dc on commit 73a5d34, with a worst residual of
0.288 uA), so stage 5 carries 73 uA in N1 and P_IN ("Preamplifier stage and
bias cells", Section 8.1). The table gives the dc bench's figures in the run
of record.

==========  ==============  ==============  ==============  ================
Corner      n1_stage5_ua    worst_in_ua     n1_worst_ua     idd_ma at 1.8 V
==========  ==============  ==============  ==============  ================
tt          62.47           -0.1185         53.91           1.755
ss          63.41           -0.1256         55.14           1.769
ff          58.25           -0.0599         53.80           1.737
samples     \-              \-              50.83 to 56.84  1.715 to 1.817
==========  ==============  ==============  ==============  ================

The figure is held to a hand calculation at tt. The stage gain row gives
9.311 dB, a current gain of 2.923, as the mean of a plain stage over the
samples, and four stages make 73.0. From 62.47 uA at the codes found,
-0.1185 uA at IN gives 62.47 - 73.0 x 0.1185 = 53.82 uA, against 53.91 uA
printed. Without noise the eye bench finds N1 of stage 5 at 17.8 uA or more
at every corner on the pattern's zeros (Section 8), where it found 5.8 uA
at tt with stage 5 at 65 uA.

7 Cells after the redraw
========================

Stage 5 with its trim and the bias were redrawn for the area row with
unchanged netlists (``cmp`` of their SPICE views). Stage 5 went from
165.5 x 62.2 um to 85.2 x 57.4 um, with a second VDD column on P's rail, and
preamp_trim from 92.8 x 60.6 um to 52.4 x 54.5 um. The bias went from
69.7 x 59.5 um to 62.4 x 53.3 um, with its tracks over the decoupling
capacitors. Their rows were run again in the run on commit 912d18d. Every row
met before is met. The rows listed in signoff/pending moved as follows.

==============================  ====================  ====================
Row                             Before (0cbf792)      Commit 912d18d
==============================  ====================  ====================
dac_lsb_error                   +10.5 % (ff)          +12.01 % (ff)
dac_rule3                       -10.6 uA (samples)    -11.34 uA (samples)
dac_rule3_corners               -6.4 uA (ff)          -6.68 uA (ff)
trim_balance_corners            4.24 uA (ff)          3.04 uA (ss)
==============================  ====================  ====================

The second VDD column of stage 5 brought the movement of N1 over the trim codes
at ff from 1.02 uA, on the first stacked layout, to 0.65 uA, and the trim
balance at the corners from 4.24 uA to 3.04 uA. The DAC's LSB rose with the
bias redraw, most likely because NF now sits farther from PA.

8 Eye
=====

The eye bench (``mirrorkit bench eye``) finds the sample's codes with the
pattern's average, 0.5 uA, at IN, so that the offset code cancels it. It then
runs its own noise sweep at those codes and takes the largest input-referred
density below 100 MHz. The pattern is one PRBS7 period of 127 bits at
155.52 Mb/s after 10 settling bits, from 0 to 1 uA with 100 ps edges. The
noise is white at that density, as NA = sqrt(density / 2 NT) with NT = 1 ns.
It is drawn as Gaussian samples 1 ns apart from a fixed seed, joined by
straight lines as trnoise joins its own, and scaled by a transconductor whose
gain the bench sets to NA. trnoise itself gives other samples on every run in
ngspice 45, whatever the seed, and two runs of the same sample differed by
30 uA in height. The bench runs three transients in one session, with the
noise, with the noise and half the largest DAC step (0.260 uA) taken from IN,
which starves stage 5, and without noise. Each prints open, the height at the
load at the best phase over two bits of delay, the phase, and the least N1
current of stage 5 over the evaluated bits. noise_na is the rms that the
source injects from 1 kHz to 100 MHz, from its density 2 NA^2 NT
sinc^4(f NT).

The table gives the figures of the run of record of Section 5 (commit
6da9bac). Heights are load currents, against an ideal swing of about 250 uA.

==============================  ==========  ==========  ==========
Figure                          tt          ss          ff
==============================  ==========  ==========  ==========
largest density (pA/rtHz)       79.0        74.8        83.4
noise_na (nA)                   781.8       739.5       825.1
height with noise (uA)          -576.0      -469.4      -558.9
height at the worst residual    -505.3      -513.7      -455.3
height without noise (uA)       218.3       190.8       245.8
N1 of stage 5, least, no noise  19.04       19.17       17.84
open (row eye)                  0           0           0
==============================  ==========  ==========  ==========

The eye is closed at every corner with the injected noise, and N1 of stage 5
cuts off. The noise is the reason. The input-referred density rises toward
100 MHz, where the 0.5 pF at IN makes it largest, so white noise at that
density carries 782 nA over the band at tt, against the 77 nA that the noise
row integrates at tt. Without noise the eye is open by 218 uA at tt. The
rows eye and eye_worst are stretch rows and are listed in signoff/pending as
misses, and eye_quiet, a row of the project's own, is met.

Without noise N1 of stage 5 falls to 17.8 uA at the least, at ff, on the
zeros. On the CI run on commit 2a77acf, with stage 5 at 65 uA, it fell to
5.8 uA at tt. A zero takes 1 uA times the gain of stages 1 to 4 (about 73)
from N1 of stage 5, and stage 5 at 73 uA keeps it clear of cut-off
(design review E1).

The height is held against a count made from one printed eye. The tables
that the tt run left in its folder (eye.txt and eye_quiet.txt, time, load
current and N1's drain currents) were read by doc/eye_count.py, which
interpolates the load current at every bit and phase on the same grid and
takes the least one less the greatest zero, apart from the bench's code. It
gave -576.0265 uA and 218.2848 uA at phases 4.4689 ns and 3.9223 ns, the
bench's figures to every printed digit. The injected rms is held to ngspice: the bench's own noise
source over a 20 us transient gives an rms within 1 % of the full-band
integral of its density (cargo test
injected_rms_follows_the_density_asked_for_ngspice).

Two eyes of the tt run are drawn by doc/eye_svg.py from those tables, with
the bench's phase dashed: doc/eye_tt.svg with the injected noise and
doc/eye_tt_quiet.svg without it.

One eye run took 299 s in the run of record, with eight runs in parallel
(Section 5.1).
