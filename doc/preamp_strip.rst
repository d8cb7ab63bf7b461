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
``mirrorkit strip`` on commit 0cbf792. The strip's area is its prBoundary,
which signoff reports as ``preamp.area_um2``.

==========  ===============  ========  ========  ========  ========  ==========
Instance    Cell             x (um)    y (um)    Width     Height    Area (um2)
==========  ===============  ========  ========  ========  ========  ==========
dac         preamp_dac       1.475     8.950     58.315    53.215    3103.2
stage1      preamp_stage     61.290    8.005     32.450    54.160    1757.5
stage2      preamp_stage     96.345    8.005     32.450    54.160    1757.5
stage3      preamp_stage     130.295   8.005     32.450    54.160    1757.5
bias        preamp_bias      164.245   2.715     69.685    59.450    4142.8
stage4      preamp_stage     236.830   8.005     32.450    54.160    1757.5
stage5      preamp_stage5    270.780   0.000     165.520   62.165    10289.6
strip       preamp           0         0         438.300   63.395    27786.0
==========  ===============  ========  ========  ========  ========  ==========

The next table sets the drawn areas against the budget of the architecture
(Section 7.5). Stage 5 is counted as a stage and its trim as the rest of
preamp_stage5. The ring, the gaps, the rails and the tracks are the strip's
area less its cells.

==============================  ==============  ===============
Part                            Drawn (um2)     Budget (um2)
==============================  ==============  ===============
five stages                     8787.5          10250
gain trim with its partners     8532.1          1000
offset DAC                      3103.2          1500
bias                            4142.8          1500
ring, rails and routing         3220.4          3500
total                           27786.0         17750
==============================  ==============  ===============

The strip misses the area row (at most 20000 um2) by 7786 um2, and the row
stays listed in signoff/pending with this figure. The stages are inside their
budget since they were redrawn in two columns. The trim inside stage 5 is the
largest excess: its four groups of segments, cascodes, switches, inverters and
pfet partners are still drawn by the channel router, with a gutter of columns
beside every group. The DAC and the bias are twice their budgets, the bias
mostly in its decoupling capacitors (2 x 336 um2 of pfet gate and 380 um2 of
nfet gate).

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
technology file. The drop of a riser is the rail's drop at its foot plus its
current through the riser's metal and cuts. The drop inside each cell was
part of that cell's extraction with parasitics "rc" and is not counted here.

=====  ===========  ==========  ========  ============  ==========  ========
Rail   Length (um)  Width (um)  R (ohm)   Current (uA)  Drop (mV)   Worst
=====  ===========  ==========  ========  ============  ==========  ========
VDDA   235.4        4.00        2.766     1133.4        2.247       stage3
VSSA   235.4        4.00        2.766     1223.1        2.996       stage3
VDDO   201.5        4.00        2.367     866.6         1.008       stage5
VSSO   201.5        4.00        2.367     794.7         1.445       stage4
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

The strip is extracted with parasitics "c" because of the split substrate. On
commit 0cbf792 the strip alone took 7 s of DRC (KLayout deck and Magic), 6 s of
LVS and 5 s of extraction on eight cores (``signoff run`` with ``--only
drc,lvs,pex,lef`` on a configuration holding only the strip).

The faults below are planted by signoff in a copy of the project, one at a
time. Each patch in tests/faults says in its first lines that it is a
deliberate test bug. In the CI run on commit ce0675a (``signoff run
signoff/preamp.toml`` inside ``.ci/run`` on a clean clone, 42 s for the five)
each was caught by the check named. In the run before it, on commit 0cbf792,
drain_strap_open cut the strap itself to a stub under its label, and the
stage's placer refused to build that (a failed build is no catch), so the
patch now cuts the drains off the strap instead.

==================  =========================================  ==========================
Fault               Patch                                      Caught by
==================  =========================================  ==========================
input_short         IN joined to VSSA by a metal 3 jumper      lvs
drain_strap_open    N5's drains cut off their drain strap     lvs
ring_spacing        ring drawn 0.1 um from the cells          drc
rails_merged        VDDA and VDDO joined by metal 3            ``mirrorkit check-layout``
ring_broken         0.5 um gap in the ring's tap               ``mirrorkit check-layout``
==================  =========================================  ==========================

6 Mid-code figures
==================

Two benches run the extracted strip with the offset code at 16 and the gain
code at 8 and with no calibration. benches/preamp_offset.sp prints the DC
current into the 50 ohm load and refers it to the input through the signed
current gain at 1 MHz. benches/preamp_dc.sp prints the supply current and the
nodes between the stages over 40 samples at tt and 1.8 V. The table gives the
offset bench on commit 0cbf792.

======  ===================  ===================  =================
Corner  Load current (uA)    Gain at 1 MHz (dB)   Input offset (uA)
======  ===================  ===================  =================
tt      76.75               48.84              -0.278
ss      67.44               48.04              -0.268
ff      95.07               49.03              -0.336
======  ===================  ===================  =================

The supply current over the 40 samples at mid codes is 1.670 to 1.808 mA, which
meets the supply row. At mid codes a sample's offset is not cancelled, and
reaches stage 5 multiplied by 81, so 9 of the 40 samples leave the node
between stages 4 and 5 below 0.5 V or above 1.4 V (in sample 12, the node between stages 4 and 5 sits at
0.154 V, against 1.214 V in sample 1). These figures describe the strip as drawn. The binding rows
are judged on the calibrated benches, which come with the calibration.

The offset at the corners, without mismatch, is the systematic part. It lies
well inside the DAC's range of 6.26 uA or more each way, which the stretch row
offset_in_mid checks.

7 Cells after the redraw
========================

The stage, the bias and the DAC were redrawn for the strip with unchanged
netlists (``cmp`` of their SPICE views against those of the previous commit).
Their own rows were run again in ``signoff run signoff/preamp.toml`` on commit
0cbf792. The table gives the worst figure of each, at tt, ss and ff or over 40
samples at tt.

==============================  ====================  =================
Row                             Worst                 Where
==============================  ====================  =================
stage_gain                      9.22 to 9.44 dB       samples
stage_bandwidth                 98.4 MHz              ss
stage_x                         1.162 V               ff
stage_pin_margin                0.201 V               ss
stage_peaking (stretch)         0.136 dB              ff
bias_pba                        63.56 uA              ss
bias_pbo                        63.19 uA              ss
bias_nb                         50.11 to 50.23 uA     corners
bias_vcas_margin                0.098 V               samples
dac_lsb                         0.421 to 0.449 uA     corners
dac_range                       6.23 uA               samples
==============================  ====================  =================

The stage's bandwidth after extraction rose from 96 to 98.4 MHz at ss with the
shorter wiring at X and G. The rows that missed before miss as before and stay
listed in signoff/pending: dac_lsb_error (+10.5 % at ff), dac_rule3 (-10.6 uA
in the worst sample, -5.24 uA at best over the corners) and
trim_balance_corners (4.24 uA at ff).

