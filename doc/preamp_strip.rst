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

2 Floorplan and area
====================

The table gives each instance's place and box, as printed by
``mirrorkit strip`` on commit 912d18d. The strip's area is its prBoundary,
which signoff reports as ``preamp.area_um2``. The DAC and stage 1 sit lower
than the other cells by the guard ring's room and implant, so that the ring
stays under the top of stage 5, the tallest cell.

==========  ===============  ========  ========  ========  ========  ==========
Instance    Cell             x (um)    y (um)    Width     Height    Area (um2)
==========  ===============  ========  ========  ========  ========  ==========
dac         preamp_dac       1.475     2.915     58.315    53.215    3103.2
stage1      preamp_stage     61.090    1.970     32.450    54.160    1757.5
stage2      preamp_stage     95.945    3.200     32.450    54.160    1757.5
stage3      preamp_stage     129.695   3.200     32.450    54.160    1757.5
bias        preamp_bias      163.445   4.035     62.390    53.325    3326.9
stage4      preamp_stage     228.535   3.200     32.450    54.160    1757.5
stage5      preamp_stage5    262.285   0.000     85.200    57.360    4887.1
strip       preamp           0         0         348.485   57.360    19989.1
==========  ===============  ========  ========  ========  ========  ==========

The next table sets the drawn areas against the budget of the architecture
(Section 7.5). Stage 5 is counted as a stage and its trim as the rest of
preamp_stage5. The ring, the gaps, the rails and the tracks are the strip's
area less its cells.

==============================  ==============  ===============
Part                            Drawn (um2)     Budget (um2)
==============================  ==============  ===============
five stages                     8787.5          10250
gain trim with its partners     3129.6          1000
offset DAC                      3103.2          1500
bias                            3326.9          1500
ring, rails and routing         1641.9          3500
total                           19989.1         17750
==============================  ==============  ===============

The strip meets the area row (at most 20000 um2) by 10.9 um2, in the full
``signoff run signoff/preamp.toml`` on commit 912d18d. Three attempts led
there. The first strip measured 27786 um2 (commit 0cbf792). Stage 5 and its
trim drawn as stacks with metal 3 columns over the parts brought it to
21722 um2, and the bias with its tracks over the decoupling capacitors to
20547 um2. The last 557 um2 came from the strip itself, with the ringed cells
set under the top, cells 1.3 um apart (the n-well spacing is 1.27 um) and
pins 1 um from the edges. A stage 5 of 84.96 x 54.16 um is drawn on branch
compact-stage5 (commit 6a4694f) and would leave the strip near 19400 um2, but
there the sampled row trim_balance reads 4.07 uA against 3 uA, so it is not
merged. The DAC and the bias are still twice their budgets, the bias mostly
in its decoupling capacitors (2 x 336 um2 of pfet gate and 380 um2 of nfet
gate).

3 Rails
=======

Wiring resistance is not extracted (Section 1), so the rails are sized by a
calculated drop of less than 5 mV at full current. ``mirrorkit strip``
computes the table from the drawn rails and risers. Each rail is fed at its
labelled end. Every instance draws its share of 2.0 mA, the supply row's
limit, in proportion to its design current (a stage 310 uA, stage 5 with the
trim at its highest code 408 uA, the bias 152.5 uA, the DAC 6.5 uA), through
its own risers to the rail. Metal 3 and metal 4 are taken at 0.047 ohm a
square, and via2 and via3 at 3.41 ohm a cut, the values of the kit's Magic
technology file, and the table is the one printed on commit 912d18d. The drop of a riser is the rail's drop at its foot plus its
current through the riser's metal and cuts. The drop inside each cell was
part of that cell's extraction with parasitics "rc" and is not counted here.

=====  ===========  ==========  ========  ============  ==========  ========
Rail   Length (um)  Width (um)  R (ohm)   Current (uA)  Drop (mV)   Worst
=====  ===========  ==========  ========  ============  ==========  ========
VDDA   227.1        4.00        2.669     1133.4        2.241       stage3
VSSA   227.1        4.00        2.669     1223.1        2.990       stage3
VDDO   120.0        4.00        1.409     866.6         0.962       stage4
VSSO   120.0        4.00        1.409     794.7         1.445       stage4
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

The run of record for the figures of Sections 5 and 6 is a CI run on a clean
clone of commit 494c37b, ``CI=true bash .ci/run`` pinned to two cores
(``taskset -c 0,1``) while other runs shared the remaining six. It ended
green in 2984 s, with SIGNOFF PASS for the primitives and SIGNOFF OPEN for
the preamplifier, every failure on the pending list.

========================================  ==========
Step                                      Time (s)
========================================  ==========
install                                   2
cargo test                                131
check-layout and the primitives' sign-off 90
preamplifier sign-off                     2761
of which the faults                       496
whole CI run                              2984
========================================  ==========

The faults below are planted by signoff in a copy of the project, one at a
time. Each patch in tests/faults says in its first lines that it is a
deliberate test bug. All six were caught in that run. In two_fingers the
offset of stage 1 is past the DAC's range, so the calibration prints its
one-line reason and the trim bench prints a gain of -71.9 to -76.7 dB over
the 40 samples, which the gain row judges.

==================  =========================================  ==========================
Fault               Patch                                      Caught by
==================  =========================================  ==========================
input_short         IN joined to VSSA by a metal 3 jumper      lvs
drain_strap_open    N5's drains cut off their drain strap     lvs
ring_spacing        ring drawn 0.1 um from the cells          drc
rails_merged        VDDA and VDDO joined by metal 3            ``mirrorkit check-layout``
ring_broken         0.5 um gap in the ring's tap               ``mirrorkit check-layout``
two_fingers         stage 1 with a 1:2 N mirror                spec:gain
==================  =========================================  ==========================

5.1 Bench times
---------------

The table gives the wall time of one run of each bench in the same run, from
its command or deck to its log, with two runs in parallel (the sampled rows
run 40 samples at tt, and a bench with a row at the corners runs three more).
The eye came later and is timed in Section 8. The column before KLU is the
median of the run on commit 912d18d with eight runs in parallel.

========  =====  ===========  ==========  ===============  ==================
Bench     Runs   Median (s)   Max (s)     Sum (minutes)    Before KLU (s)
========  =====  ===========  ==========  ===============  ==================
trim      43     12.4         30.1        9.2              16.2
ac        43     11.6         21.5        9.5              16.7
dc        43     10.3         15.2        7.4              14.2
noise     43     9.8          16.5        7.5              14.9
held                                                       14.7
psrr      3      8.5          11.0        0.4              14.7
step      3      21.6         26.9        1.1              35.2
offset    3      1.7          2.2         0.1              2.7
stage     43     4.4          6.4         3.3              15.6
bias      43     1.9          2.8         1.4              3.3
dac       43     19.9         25.7        13.7             35.1
trim5     43     28.8         37.0        20.9             141.9
========  =====  ===========  ==========  ===============  ==================

The runs add up to 75 minutes, against 194 processor-minutes for the whole
sign-off before KLU. About 6 s of each calibrated run is ngspice reading the
extracted strip with the kit's mismatch models, whose subcircuits expand for
every device, and the 15 search steps take about 3 s. The stage-5 trim deck
and the DAC deck are still the largest items, because each code's operating
point on the netlist with parasitics "rc" needs gmin stepping.

6 Calibrated figures
====================

Every binding row is measured on the extracted strip at the codes that
``mirrorkit calibrate`` finds for that corner or sample, in the same ngspice
session (architecture Section 5.1). The table gives the worst figure of each
row in the run on commit 912d18d over 40 samples at tt. The rows of signoff
hold mismatch samples at tt only, so each binding row and each held row has a
twin of the project's own (NAME_corners) at tt, ss and ff without samples.
Their worst figures, in a run of those rows alone on commit 912d18d, are in
the last column.

==========================  ===================  ==================  ============  ========  ==================
Row                         Limit                Worst of samples    Where         Status    Worst of corners
==========================  ===================  ==================  ============  ========  ==================
gain                        46.7 to 48.7 dB      47.485 dB           sample 22     met       47.556 dB (tt)
bandwidth                   at least 100 MHz     116.76 MHz          sample 8      met       103.57 MHz (ss)
supply_current              at most 2.0 mA       1.744 mA            sample 18     met       1.719 mA (ss)
noise                       at most 200 nA       78.28 nA            sample 17     met       83.49 nA (ss)
offset (3 sigma)            +-2.0 uA             -0.410 uA           samples       met       0.141 uA (tt)
area                        at most 20000 um2    19989 um2                         met
held_gain                   46.7 to 48.7 dB      47.399 dB           sample 17     met       46.979 dB (ss)
held_bandwidth              at least 100 MHz     99.48 MHz           sample 17     missed    103.64 MHz (ss)
psrr (stretch)              at least 30 dB                                         met       46.21 dB (ss)
peaking (stretch)           at most 3 dB                                           met       1.379 dB (tt)
overshoot (stretch)         at most 25 %                                           met       10.71 % (tt)
==========================  ===================  ==================  ============  ========  ==================

The calibration finds offset codes from 11 to 21 and gain codes from 1 to 3.
The least N1 current after the search is 47.3 uA at 1.8 V, and 21.0 uA at
-40 C or 85 C with the codes of 27 C. The transimpedance at 1 MHz is 11.8 to
12.2 kOhm, the step settles to 1 % in 18 to 27 ns, and the supply current
is 1.665 to 1.744 mA.

The held bandwidth misses by 0.5 % in one sample at 85 C. It read
105.05 MHz at least in a run on commit 3a14c0d, before stage 5 and the bias
were redrawn for the area row. In the redrawn stage 5 the G track runs beside
VCAS across the trim, with 21.9 fF of coupling between G5 and VCAS against
5.7 fF before, and the peaking rose from 0.99 dB to 1.38 dB. The row is listed
in signoff/pending, and the next attempt moves G between the supply tracks of
stage 5 at the same height.

The figures that signoff takes as printed were held once against a second
method on the extracted strip of commit 912d18d at tt with the kit's own
library file, in tests/preamp_benches_ngspice.rs. Those cases need the
extracted strip of a sign-off run, so ``cargo test`` skips them, and they were
run by hand with ``--ignored`` on the commit that followed 912d18d. All seven
passed, with the bench at gain code 2 and offset code 15. The offset code matched a sweep of all
32 codes at the same gain code, and the gain, bandwidth, peaking and
transimpedance matched a plain deck with ``meas`` within 0.01 dB, 1 %,
0.05 dB and 0.1 %. The noise matched ``.noise`` in a plain deck within 1 %
and its own integrated spectrum within 3 %. The supply current matched a
plain operating point, and the least N1 current the current through the N1
cascodes. The psrr, the held gain at -40 C and 85 C and the overshoot matched
plain decks at the same codes.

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
