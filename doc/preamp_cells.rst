==============================================================================
Preamplifier stage and bias cells
==============================================================================

1 Cells
=======

The stage and bias cells follow "foyer-mirrorkit architecture", Sections 4.1
and 4.4, at the point chosen in "Preamplifier stage study", Section 4. They
are written by src/preamp (``mirrorkit build``) and signed off alone in
signoff/preamp.toml. Every device is one finger (nf = 1), repeated. Dummy
fingers, whose gates are on the supply, are not listed. The schematics
tests/cases/preamp_stage_schematic.spice and
tests/cases/preamp_bias_schematic.spice hold the same devices without dummies
and serve the sizing runs of Section 2.

1.1 preamp_stage
----------------

The ports are, in order, X Y G PB NBIAS VCAS VDD VSS. The table gives the
devices.

.. list-table::
   :header-rows: 1
   :widths: 10 26 10 10 10 34

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - D, G, S, B
   * - N1
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 1.5
     - 2
     - D1, G, VSS, VSS
   * - N4A
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 1.5
     - 6
     - D4, G, VSS, VSS
   * - N1C
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.15
     - 2
     - X, VCAS, D1, VSS
   * - N5
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.15
     - 6
     - Y, VCAS, D4, VSS
   * - N2
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.15
     - 4
     - VDD, X, G, VSS
   * - NB
     - sky130_fd_pr__nfet_01v8
     - 1.6
     - 2
     - 10
     - G, NBIAS, VSS, VSS
   * - P_IN
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 4
     - X, PB, VDD, VDD
   * - P_OUT
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 12
     - Y, PB, VDD, VDD
   * - CX
     - sky130_fd_pr__nfet_01v8
     - 10
     - 0.935
     - 4
     - VSS, X, VSS, VSS

N2 is the study's two 20/0.15 um fingers drawn as four of 10 um, so that its
row is as tall as the others. NB keeps the study's W/L of 8 in ten fingers of
1.6/2 um, so that it is five times the reference diode of the bias cell. The
first sizing took 0.8/1 um fingers. With them the P_IN copy on PBA spread by
3.1 % (one sigma over 40 samples at tt, extracted), against 1.9 % with 1.6/2
um and 1.4 % with 2.4/3 um, in one signoff run of the bias bench for each
size on the drawn cells (not kept). The 1.6/2 um fingers are the shortest
that keep the spread under 2 %.

1.2 preamp_bias
---------------

The ports are, in order, IREF PBA PBO NBIAS VCAS VDDA VDDO VSSA. IREF
(10 uA) is sourced into the IREF pin. VS is the only internal net. The table
gives the devices.

.. list-table::
   :header-rows: 1
   :widths: 16 26 9 9 9 31

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - D, G, S, B
   * - IREF diode
     - sky130_fd_pr__nfet_01v8
     - 1.6
     - 2
     - 2
     - IREF, IREF, VSSA, VSSA
   * - PBA sink
     - sky130_fd_pr__nfet_01v8
     - 1.6
     - 2
     - 13
     - PBA, IREF, VSSA, VSSA
   * - PBO sink
     - sky130_fd_pr__nfet_01v8
     - 1.6
     - 2
     - 13
     - PBO, IREF, VSSA, VSSA
   * - PBA diode
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 4
     - PBA, PBA, VDDA, VDDA
   * - PBO diode
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 4
     - PBO, PBO, VDDO, VDDO
   * - VCAS feed
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 1
     - VCAS, PBA, VDDA, VDDA
   * - VCAS copy
     - sky130_fd_pr__nfet_01v8_lvt
     - 5
     - 0.15
     - 1
     - VCAS, VCAS, VS, VSSA
   * - VCAS stack
     - sky130_fd_pr__nfet_01v8
     - 2
     - 1.8
     - 1
     - VS, VCAS, VSSA, VSSA
   * - NBIAS resistor
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 6.5
     - 1
     - NBIAS, VDDA, IREF, VSSA
   * - NBIAS capacitor
     - sky130_fd_pr__nfet_01v8
     - 10
     - 9.5
     - 4
     - VSSA, NBIAS, VSSA, VSSA
   * - PBA capacitor
     - sky130_fd_pr__pfet_01v8
     - 14
     - 6
     - 4
     - VDDA, PBA, VDDA, VDDA
   * - PBO capacitor
     - sky130_fd_pr__pfet_01v8
     - 14
     - 6
     - 4
     - VDDO, PBO, VDDO, VDDO

The nominal currents are 5 uA per reference finger, 65 uA in each sink and
PBIAS diode, 16.25 uA in the VCAS branch (one P_IN finger) and 50 uA in NB.

2 Bias sizing
=============

2.1 Method
----------

Every run below is plain ngspice with the kit's models, one thread and one
folder a run, under the header that signoff writes: ``.lib`` at the corner,
``.param vdd`` and ``.temp``. The corners are tt (1.80 V, 27 C), ss (1.62 V,
85 C), ff (1.98 V, -40 C) and the slow-cold crossing sscold (ss, 1.62 V,
-40 C). Mismatch samples set ``.param MC_MM_SWITCH=1`` and ``.option
seed=N`` for N = 1 to 40, one launch a sample, at tt. ``make -C study/cells``
runs them all (``sizing``, ``corners``, ``samples``) on at most four ngspice
processes and prints the tables (``tables``). It took 198 s on this machine.
The stage figures come from bias and stage as connected, with no ideal bias.

2.2 VCAS stack
--------------

The stack sets VS, and the VCAS copy, at N1C's current density and body bias,
carries VS over to the drains of N1 and N4A. Run ``stack`` (study/cells,
``make sizing``) swept one device for each nfet model with the stage's
drain D1 read at each corner. The table gives the lengths near 0.32 V at tt.

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 12

   * - Stack device
     - D1, tt (V)
     - D1, ss (V)
     - D1, ff (V)
     - D1, sscold (V)
     - Spread (V)
   * - nfet_01v8_lvt, 1/1.5 um
     - 0.346
     - 0.379
     - 0.325
     - 0.276
     - 0.103
   * - nfet_01v8, 1/0.65 um
     - 0.319
     - 0.325
     - 0.327
     - 0.267
     - 0.060
   * - nfet_01v8, 2/1.8 um
     - 0.320
     - 0.326
     - 0.328
     - 0.259
     - 0.069

The first two rows were run with the first reference fingers of 0.8/1 um, and
the last row again with 1.6/2 um (``make -C study/cells`` on the tree of
commit 7a0896a, the ``corners`` run, as every figure of this section below).

The nfet_01v8 stack tracks the corners better, because its higher threshold
offsets the higher VCAS at ss. The 2/1.8 um device is chosen over 1/0.65 um
for its area against mismatch. It runs at the edge of saturation (VDS - VDSAT
from -0.054 V at ss to +0.037 V at ff, run ``check``), not deep in triode.
X hardly depends on the stack. Over the whole sweep of both models X at
sscold stays within 1.385 to 1.392 V, and at the chosen size it is 1.387 V
against the study's 1.392 V.

2.3 Capacitors and the NBIAS resistor
-------------------------------------

Each MOS capacitor was sized from its small-signal capacitance at 1 MHz with
its gate at the voltage of its net, run ``units`` (study/cells/mos_units.sp,
``make sizing``). The NBIAS resistor is the drain-source resistance at zero
drain current from the same run. The table gives the values.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 14 14

   * - Element
     - tt
     - ss
     - ff
     - sscold
   * - CX (pF), X at 1.16 to 1.39 V
     - 0.300
     - 0.298
     - 0.302
     - 0.304
   * - NBIAS capacitor (pF)
     - 2.77
     - 2.74
     - 2.82
     - 2.83
   * - PBA, PBO capacitor (pF)
     - 1.99
     - 1.91
     - 2.11
     - 2.12
   * - NBIAS resistor (kOhm)
     - 243
     - 797
     - 101
     - 2483

The PBIAS lines sit 1.06 to 1.24 V below their supplies, where the pfet
capacitor is in inversion (5.7 to 6.3 fF/um2), so 336 um2 of gate a line
gives 2 pF. The NBIAS resistor's gate is on VDDA and its source on IREF at
0.79 to 0.84 V, so its overdrive and its resistance follow the supply. It is
sized for at least 100 kOhm at every corner, which keeps the filter pole at
near the study's 530 kHz (559 kHz at ff, with 101 kOhm and 2.82 pF). At
sscold the time constant is 7 us.

3 Layout
========

Each cell places its parts side by side with their bottoms on one line, and
stacks short parts that have no n-well. The rails of the ground net drop onto
a metal 1 bus below the parts. Every other pin leaves on a metal 2 extension
to a metal 3 column in a gutter at the right of its part, one column a net a
gutter, and the column climbs to a metal 2 track of its net in a channel above
every part. The supply tracks, and PBA and PBO in the bias cell, are 1.2 um
tall and joined with two vias a joint. The table gives the areas (prBoundary,
``mirrorkit cells`` on the tree of commit 28a083f) against the budget of
"foyer-mirrorkit architecture", Section 7.5.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
     - Budget (um2)
   * - preamp_stage
     - 73.09
     - 38.08
     - 2783
     - about 2050
   * - preamp_bias
     - 138.85
     - 45.40
     - 6304
     - about 1500

Both cells are over their budgets. The stage carries 703 um2 of gate,
dummies included, and the bias 1501 um2, most of it in its three capacitors
(2 x 336 um2 and 380 um2) and in its nine 25/1 um pfet fingers with their
dummies. The rest is the channel
(about 9 um of height over the whole width) and the gutters. Five stages and
the bias take 20219 um2, more than the 20000 um2 of the area row before the
DAC, the trim, the ring and the rails, so the strip must draw the stage more
densely than a row of separate parts (step 3 of "foyer-mirrorkit
architecture", Section 8).

4 Figures before and after extraction
=====================================

4.1 Corners
-----------

The table gives each figure of the two benches on the schematics of Section 1
(``make -C study/cells`` on the tree of commit 28a083f, ``corners``) and on
the extracted cells with parasitics "rc" (``signoff run signoff/preamp.toml``
on the same tree), as schematic / extracted. The study's figure is from
"Preamplifier stage study", Section 5, with ideal bias and a five-stage chain.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - tt
     - ss
     - ff
     - Study, tt / ss / ff
   * - gain_db
     - 9.31 / 9.29
     - 9.12 / 9.07
     - 9.37 / 9.35
     -
   * - bw_mhz
     - 138 / 113
     - 117 / 96
     - 165 / 135
     -
   * - peaking_db
     - 0.001 / 0.094
     - 0.003 / 0.063
     - 0.000 / 0.111
     -
   * - x_v
     - 1.226 / 1.230
     - 1.268 / 1.271
     - 1.162 / 1.166
     - 1.227 / 1.268 / 1.163
   * - g_v
     - 0.647 / 0.650
     - 0.653 / 0.656
     - 0.644 / 0.648
     - 0.647 / 0.655 / 0.645
   * - d1_v (d4_v equal)
     - 0.320 / 0.323
     - 0.326 / 0.329
     - 0.328 / 0.331
     - 0.318 / 0.316 / 0.323
   * - pin_margin_v
     - 0.439 / 0.434
     - 0.202 / 0.197
     - 0.703 / 0.698
     - 0.436 / 0.196 / 0.701
   * - ipba_ua
     - 63.22 / 64.96
     - 62.25 / 63.75
     - 63.86 / 65.97
     -
   * - ipbo_ua
     - 63.22 / 64.79
     - 62.25 / 63.60
     - 63.86 / 65.76
     -
   * - inb_ua
     - 49.62 / 50.99
     - 49.63 / 50.83
     - 49.57 / 51.22
     -
   * - vd1_v
     - 0.319 / 0.320
     - 0.322 / 0.324
     - 0.333 / 0.334
     -
   * - vd1_margin_v
     - 0.110 / 0.112
     - 0.082 / 0.084
     - 0.162 / 0.164
     -

The operating point of the drawn stage is the study's within 5 mV at X and G
and 13 mV at the drains under the cascodes, and P_IN keeps the study's
saturation margin within 3 mV. pout_margin_v is within 1 mV of pin_margin_v
at every corner. The bandwidth of stage 1 falls by 18 % after extraction.
Taking the wiring capacitance out of the extracted netlist at tt gave back
about 14 points of it and the junction areas about 3 (one ngspice run of each
variant on the extracted netlist of an earlier layout of the same cell, not
kept). The wiring of X, G and Y, 45 to 65 fF a net in that layout, is the main
risk to the bandwidth row of the block, as "foyer-mirrorkit architecture",
Section 7.2 expects. In the study's chain the bandwidth was 1.38 times this
bench's figure at ss (160 against 117 MHz), so the stage_bandwidth row asks
75 MHz of this bench, and the chain itself is measured in step 4.

The extracted bias delivers 2.3 to 3.3 % more current than its schematic. The
resistance of its VDDA and PBA wiring lowers the PBA diode's source and gate
against the port that the copy in the bench sees, by a few millivolts, which
is what a P_IN of a stage would see too. Wider supply and PBIAS tracks cut the
difference from 3.8 % to 2.7 % at tt. The strip must keep the VDDA and VDDO
drops between the bias cell and every P_IN as small, because each millivolt
moves I_B by about 1.2 % (gm / ID of P_IN is 12.1 /V at 65 uA at tt, one
ngspice run of four 25/1 um pfet fingers, not kept).

4.2 Mismatch
------------

The table gives the spread over 40 samples at tt, from the same two runs, as
schematic / extracted. The extracted sigma over mean of ipba_ua and ipbo_ua
are rows bias_pba_spread and bias_pbo_spread.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Figure
     - Min
     - Max
     - Mean
     - Sigma
   * - gain_db
     - 9.160 / 9.186
     - 9.404 / 9.370
     - 9.302 / 9.287
     - 0.053 / 0.040
   * - ipba_ua
     - 61.07 /
     - 66.67 /
     - 63.17 /
     - 1.12 (1.8 %) / 1.7 %
   * - ipbo_ua
     - 61.52 /
     - 66.46 /
     - 63.28 /
     - 1.04 (1.6 %) / 1.8 %
   * - inb_ua
     - 48.02 / 49.16
     - 51.91 / 52.36
     - 49.64 / 51.00
     - 0.70 / 0.81
   * - vd1_margin_v
     - 0.099 / 0.101
     - 0.120 / 0.123
     - 0.109 / 0.112
     - 0.005 / 0.004

5 Crossings
===========

The stage and bias rows were run at the crossings of "foyer-mirrorkit
architecture", Section 2.2 (``make crossings`` on the tree of commit 28a083f).
The table gives the extracted figures at the slow-cold crossing, the tightest
case, beside the study's.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure at ss, -40 C, 1.62 V
     - Extracted
     - Study
   * - X of stage 1 (V)
     - 1.394
     - 1.392
   * - VDD - X (V)
     - 0.226
     - 0.228
   * - P_IN and P_OUT above VDSAT (V)
     - 0.110, 0.109
     - 0.108
   * - N1 and N4A drains (V)
     - 0.262
     - 0.319
   * - Stage gain (dB)
     - 8.88
     -
   * - Stage bandwidth (MHz)
     - 119
     -
   * - P_IN copy on PBA (uA)
     - 62.63
     -
   * - N1 copy's drain on VCAS, margin (V)
     - 0.252, 0.077
     -

Every row holds at slow-cold. The drains under the cascodes sit 57 mV lower
than with the study's ideal 0.3 V step, because the nfet_01v8 stack tracks
the threshold of the VCAS copy only in part, and N1 keeps 77 mV by the
conservative 2 I / gm estimate. At ff, 85 C, 1.62 V X of stage 1 is 1.073 V,
under the 1.10 V of the stage_x window, which follows the study's corners.
That miss is listed in signoff/pending (mirrorkit:miss:crossing-stage-x). A
lower X only widens P_IN's headroom and leaves N1C 0.69 V. The other
crossings hold every row.

6 Bias currents
===============

"foyer-mirrorkit architecture", Section 7.1 counts about 100 uA for IREF and
the PBA, PBO, NBIAS and VCAS branches. The drawn bias takes IREF (10 uA), the
PBA and PBO branches (65 uA each, because each diode is a whole P_IN copy fed
by 13 reference fingers) and the VCAS branch (16.25 uA), 156.25 uA by design.
The NBIAS filter carries no current. The 56 uA over the table leave the
supply at 1.55 + 0.156 + 0.016 + 0.098 = 1.82 mA at the highest trim code,
against the 2.0 mA of the supply_current row.

7 Gain trim
===========

7.1 preamp_stage5
-----------------

Stage 5 is preamp_stage with the gain trim of "foyer-mirrorkit architecture",
Section 4.6, added on G and Y. The ports are, in order, X Y G PB NBIAS VCAS
GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS, with GAIN3 the MSB. PB is PBO in the block.
A base device under its own cascode adds 0.052 of N4A to the output at every
code. Fifteen segments in binary groups of 1, 2, 4 and 8 add 0.03 of N4A
each when their group's bit is high. A group is switched at its cascode
gates, which a pass device ties to VCAS when the bit is high and a pull-down
ties to VSS when it is low, so the trim takes no headroom from Y. A pfet
partner on PB supplies the DC current of the base, and one for each group,
switched by the same bit, that of the group. The partners carry no signal.
The schematic tests/cases/preamp_stage5_schematic.spice holds the devices of
preamp_stage and the ones in the table below, without dummies.

.. list-table::
   :header-rows: 1
   :widths: 18 24 9 9 12 28

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - D, G, S, B
   * - Base
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 5.25
     - 1
     - DB, G, VSS, VSS
   * - Base cascode
     - sky130_fd_pr__nfet_01v8_lvt
     - 2
     - 0.15
     - 1
     - Y, VCAS, DB, VSS
   * - Segments, group k
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 9.35
     - 2^k
     - DGk, G, VSS, VSS
   * - Segment cascodes, group k
     - sky130_fd_pr__nfet_01v8_lvt
     - 2
     - 0.15
     - 2^k
     - Y, CGk, DGk, VSS
   * - Cascode gate pass
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - 1 a group
     - VCAS, GAINk, CGk, VSS
   * - Cascode gate pull-down
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - 1 a group
     - CGk, GBk, VSS, VSS
   * - Code inverter
     - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8
     - 0.42, 0.84
     - 0.15
     - 1 each a group
     - GBk, GAINk, VSS or VDD
   * - Base partner
     - sky130_fd_pr__pfet_01v8
     - 17.8
     - 1
     - 1
     - Y, PB, VDD, VDD
   * - Group partners, group k
     - sky130_fd_pr__pfet_01v8
     - 10.2
     - 1
     - 2^k
     - PDk, PB, VDD, VDD
   * - Partner switch
     - sky130_fd_pr__pfet_01v8
     - 8
     - 0.15
     - 1 a group
     - Y, GBk, PDk, VDD

The segments are drawn at N4A's finger width, so their length is set by
current, not by matching. Note that a long finger's DC current and its gm do
not scale alike. At tt a segment sinks 6.72 uA, 3.5 % of N4A's DC current,
but adds 3.0 % to the small-signal gain (one ngspice run of the bench at tt
with the device currents printed, not kept), so the segment length was set
from the gain and the partners from the DC current. The gate area of the trim on
G is 1455 um2 against 120 um2 for N1 and N4A (Section 7.6).

7.2 Testbench and method
------------------------

benches/preamp_trim.sp places stages 4 and 5 on PBO of the bias cell, as in
the block. X of stage 4 is driven by an ideal current source with 0.5 pF, and
Y of stage 5 is loaded by 50 Ohm to VTERM = VDD/2 through a 0 V source that
reads the output current. A DC sweep of the input first finds the bias at
which the load current is zero at code 0. At that fixed bias every code is
set with ``alter`` and simulated with ``op`` and with ``ac`` at 1 MHz. The
figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Meaning
   * - gain_db_cN
     - current gain of stage 5, output over the current into X, at 1 MHz and code N
   * - gain_min_db, gain_max_db
     - least and greatest of gain_db_cN
   * - span_db
     - gain_db_c15 - gain_db_c0
   * - step_min_db, step_max_db
     - least and greatest step between adjacent codes
   * - iout_ua_cN
     - DC load current at code N, at the input bias of code 0
   * - balance_ua
     - greatest minus least of iout_ua_cN
   * - n1_move_ua
     - movement of N1's current in stage 5 over the codes, after re-zeroing the load current at each code
   * - x5_feed_ua
     - DC current from stage 4 into X of stage 5 at code 0, with the load current zero

N1's current cannot be read from an extracted netlist, because its devices
are renumbered. The bench therefore repeats, at every code, a short sweep of
the input that zeroes the load current again, as the offset search of the
block would, and reads the current into X of stage 5 there. P_IN of stage 5
does not see the code, so N1 moves exactly as that current does.

The runs below are on the schematics of Section 1 and Section 7.1, with the
method of Section 2.1 (``make -C study/cells trim``). The run ``trim_sizes``
sweeps the sizes at tt (study/cells/trim_sizes.sh). ``trim_corners`` runs the
chosen sizes at the four corners, together with a copy of the bench whose
stage 5 is a plain preamp_stage (``trim_plain``), which gives the gain of
three units. ``trim_samples`` runs 40 mismatch samples at tt.

7.3 Sizing
----------

The base length sets the gain at code 0 against the plain stage, and the
segment length sets the span. The partner widths set the DC balance. The
table gives the runs of ``trim_sizes`` at tt. The ratio at code 0 is taken
against the plain stage's 9.425 dB.

.. list-table::
   :header-rows: 1
   :widths: 8 9 9 10 10 9 11 10 12 12

   * - Run
     - Base L (um)
     - Segment L (um)
     - Base partner W (um)
     - Group partner W (um)
     - Switch W (um)
     - Code 0 ratio
     - span_db
     - balance_ua
     - x5_feed_ua
   * - s1
     - 4.8
     - 8.3
     - 15.5
     - 9
     - 5
     - 1.0565
     - 3.392
     - 21.49
     - 0.272
   * - s2
     - 5.4
     - 9.3
     - 15.5
     - 9
     - 5
     - 1.0506
     - 3.110
     - 10.59
     - 0.680
   * - s3
     - 5.25
     - 9.35
     - 17
     - 10.2
     - 5
     - 1.0519
     - 3.093
     - 0.748
     - 0.886
   * - s4
     - 5.25
     - 9.35
     - 17
     - 10.2
     - 8
     - 1.0519
     - 3.093
     - 0.891
     - 0.886
   * - s6
     - 5.25
     - 9.35
     - 17.8
     - 10.1
     - 8
     - 1.0519
     - 3.092
     - 0.257
     - 1.046

The aim is 1.052 at code 0 and 20 log10(1.502 / 1.052) = 3.094 dB of span
("Preamplifier stage study", Section 4.1). The base partner of 17.8 um brings
x5_feed_ua to the plain stage's 1.050 uA at tt, so the base leaves N1 of
stage 5 where the plain stage has it. Runs s5 and s6 were also made at every
corner. In both the partners fall short at every corner, by up to 1.56 uA at
ss and 7.13 uA at slow-cold, so the group partner was widened by 1 % to 10.2 um
for the chosen cell.

7.4 Corners
-----------

The table gives the figures of the chosen cell at each corner (run
``trim_corners``). The needed span is 1.052 to 1.405 of three units with one
step of 0.03 to spare, 20 log10(1.435 / 1.052) = 2.70 dB.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 18

   * - Figure
     - tt
     - ss
     - ff
     - sscold
     - Plain stage, tt / ss / ff / sscold
   * - gain_min_db
     - 9.864
     - 9.770
     - 9.918
     - 9.722
     - 9.425 / 9.344 / 9.468 / 9.283
   * - gain_max_db
     - 12.957
     - 12.822
     - 13.055
     - 12.808
     -
   * - span_db
     - 3.092
     - 3.052
     - 3.137
     - 3.086
     -
   * - step_min_db
     - 0.175
     - 0.174
     - 0.177
     - 0.176
     -
   * - step_max_db
     - 0.244
     - 0.241
     - 0.248
     - 0.245
     -
   * - balance_ua
     - 0.678
     - 0.454
     - 0.140
     - 6.048
     -
   * - n1_move_ua
     - 0.153
     - 0.105
     - 0.032
     - 1.373
     -
   * - x5_feed_ua
     - 1.046
     - 1.768
     - 0.483
     - 2.487
     - 1.050 / 1.768 / 0.544 / 2.668

The span covers the needed 2.70 dB with at least 0.35 dB, or about two
steps, at every corner. Every step is positive, and the least step is the
last one, because equal current steps shrink in decibels as the gain grows.
The balance holds within 0.7 uA at tt, ss and ff. At slow-cold the segments
sink about 7 % more than their partners supply at code 15, because the ratio
of a 9.35 um finger to N4A's 1.5 um fingers rises by 6.5 % from tt to
slow-cold, while the pfet partners have P_OUT's length and keep their ratio
(one ngspice run of the bench at each of the two corners with the device
currents printed, not kept). N1 of stage 5 then moves by 1.37 uA, against the 1 uA of "foyer-mirrorkit
architecture", Section 4.6 (Section 7.7).

7.5 Gain at each code
---------------------

The table gives the gain of stage 5 at each code at tt (run
``trim_corners``), with its ratio to the plain stage, which is three units of
N1.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22

   * - Code
     - Gain (dB)
     - Of three units
     - DC load current (uA)
   * - 0
     - 9.864
     - 1.052
     - 0.000
   * - 1
     - 10.109
     - 1.082
     - 0.066
   * - 2
     - 10.346
     - 1.112
     - 0.118
   * - 3
     - 10.577
     - 1.142
     - 0.184
   * - 4
     - 10.802
     - 1.172
     - 0.199
   * - 5
     - 11.022
     - 1.202
     - 0.265
   * - 6
     - 11.236
     - 1.232
     - 0.317
   * - 7
     - 11.445
     - 1.262
     - 0.384
   * - 8
     - 11.649
     - 1.292
     - 0.294
   * - 9
     - 11.848
     - 1.322
     - 0.360
   * - 10
     - 12.043
     - 1.352
     - 0.413
   * - 11
     - 12.234
     - 1.382
     - 0.479
   * - 12
     - 12.420
     - 1.412
     - 0.493
   * - 13
     - 12.603
     - 1.442
     - 0.559
   * - 14
     - 12.782
     - 1.472
     - 0.612
   * - 15
     - 12.957
     - 1.502
     - 0.678

Every step is 0.0300 of three units within 0.0001.

7.6 Mismatch and bandwidth
--------------------------

The table gives the spread over 40 samples at tt (run ``trim_samples``).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Figure
     - Min
     - Max
     - Mean
     - Sigma
   * - gain_min_db
     - 9.769
     - 10.007
     - 9.859
     - 0.047
   * - gain_max_db
     - 12.868
     - 13.092
     - 12.950
     - 0.045
   * - span_db
     - 3.075
     - 3.104
     - 3.091
     - 0.007
   * - step_min_db
     - 0.172
     - 0.177
     - 0.175
     - 0.001
   * - step_max_db
     - 0.240
     - 0.247
     - 0.244
     - 0.001
   * - balance_ua
     - 0.340
     - 2.732
     - 1.249
     - 0.611
   * - n1_move_ua
     - 0.091
     - 0.615
     - 0.302
     - 0.136
   * - x5_feed_ua
     - -1.752
     - 2.814
     - 1.026
     - 0.931

Mismatch barely moves the span and the steps, because the gain is set by
gate area and the segments are large. The balance spreads by the mismatch of
the fifteen partners against their segments and stays within 2.73 uA.

The trim puts 1455 um2 of gate on G of stage 5. study/cells/trim_bandwidth.sp
compares stage 5 with and without the trim in the same chain (run
``trim_bandwidth``, -3 dB of the current gain from X to Y of stage 5). The
table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Plain stage (MHz)
     - Code 0 (MHz)
     - Code 15 (MHz)
   * - tt
     - 330
     - 122
     - 108
   * - ss
     - 281
     - 104
     - 88

Stage 5 loses almost two thirds of its bandwidth to the trim, and at ss it
has less than the 100 MHz of the block's bandwidth row. The chain was not
run with this stage 5.

7.7 Proposed rows
-----------------

The rows below are proposed for preamp_trim on benches/preamp_trim.sp. They
are not yet in signoff/preamp.toml.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 10 42

   * - Row
     - Figure
     - Limit
     - Samples
     - Basis
   * - trim_span
     - trim.span_db
     - at least 2.70 dB
     - 40
     - the needed 1.052 to 1.405 of three units and one step of 0.03, 20 log10(1.435 / 1.052)
   * - trim_step
     - trim.step_min_db
     - at least 0.05 dB
     - 40
     - every step positive, with room for extraction and the sign test
   * - trim_step_max
     - trim.step_max_db
     - at most 0.30 dB
     - 40
     - half of it is the stage study's 0.12 dB of gain error after trim, with 0.03 dB for extraction
   * - trim_base
     - trim.gain_min_db
     - 9.6 to 10.1 dB
     - 40
     - the plain stage's 9.28 to 9.47 dB over the corners, 0.44 dB for the base, 0.2 dB for extraction
   * - trim_balance
     - trim.balance_ua
     - at most 3 uA
     - 40
     - 1 uA at N1 of stage 5 times the least gain of stage 5, three
   * - trim_n1
     - trim.n1_move_ua
     - at most 1 uA
     - 40
     - "foyer-mirrorkit architecture", Section 4.6

Each row holds at tt, ss and ff and over the samples with the schematic
figures of Sections 7.4 and 7.6. trim_balance has the least margin, 0.27 uA
in the worst sample.

7.8 Open points
---------------

The trim is a schematic result. It has not been drawn, extracted or signed
off, and benches/preamp_trim.sp has not been run by ``signoff``.

At the slow-cold crossing the balance is 6.05 uA and N1 of stage 5 moves by
1.37 uA, so the trim_n1 row would fail there. Widening the partner switch
from 5 to 8 um recovered only 0.19 uA (runs s5 and s6), because the error is
in the ratio of the long segments to N4A. Segments of N4A's length would
track N4A over the corners, but at the same width they would be narrower
than N4A's finger.

The gate load of the segments on G, 12 times that of N1 and N4A, costs stage
5 most of its bandwidth (Section 7.6). Segments of 10 um width are therefore
in conflict with the bandwidth row, and the width and length of the segments
must be traded against the chain's bandwidth before the trim is drawn.

The bias schematic tests/cases/preamp_bias_schematic.spice gained the NDAC
port and its diode and feed, so that it matches the drawn bias cell. The
bias and stage runs of Sections 2 and 4 were made before that change.
