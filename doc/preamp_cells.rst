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
     - 5
     - 0.935
     - 8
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

Eight fingers of 5/0.87 um would give 0.280, 0.278, 0.283 and 0.282 pF in an
ngspice run at 1 MHz with X at 1.25 V, against 0.301, 0.298, 0.304 and
0.302 pF for the drawn 5/0.935 um fingers in the same run. That smaller CX was
tried for the bandwidth at ss and is not drawn ("Preamplifier strip",
Section 6.2).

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

For the strip, the stage, the bias and the DAC were redrawn with the same
netlists. The stage and the bias place their parts freely with metal 3
columns over them, and the DAC's array is folded into eight rows of four units
and turned, with its drains on metal 2 lines over the gates. On commit 0cbf792
they measure 32.45 x 54.16 um (1758 um2), 69.69 x 59.45 um (4143 um2) and
58.32 x 53.22 um (3103 um2). "Preamplifier strip", Section 2, gives them with
the strip, and its Section 7 gives the cells' rows after the redraw.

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

7 Offset DAC
============

7.1 Cell
--------

preamp_dac is the offset DAC of "foyer-mirrorkit architecture", Section 4.5.
A source of one 10/1 um pfet finger on PBA feeds X with 16 LSB, and 31 sink
units on NDAC take 0 to 31 LSB back through six nfet switches, so that code
16 adds nothing. The two MSBs drive three unary groups of 8 units through a
NOR2, a NAND2 and two inverters, and the three LSBs drive groups of 4, 2 and
1 unit. No step swaps more than 15 units. NDAC is a diode of 16 units in
preamp_bias fed by a 9.15/1 um pfet finger on PBA, which puts the LSB on IREF
x 13/320 (0.40625 uA) after extraction (Section 7.4). The first sizing took
5/1 um fingers for the source and the feed with a diode of 8 units (Section
7.3), and their narrow width put the LSB 15 to 26 % high, so both fingers
were widened to 10 um, and the feed was later narrowed to 9.15 um. The ports
are, in order, X OFS0 OFS1 OFS2 OFS3 OFS4 PBA NDAC VDDA VSSA. The ports of preamp_bias become IREF PBA PBO NBIAS VCAS
NDAC VDDA VDDO VSSA.

The table gives the devices of the schematic tests/cases/preamp_dac_schematic.spice
and the new branch of the bias. The dummy ring is not listed.

.. list-table::
   :header-rows: 1
   :widths: 18 26 9 9 9 29

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - D, G, S, B
   * - Source
     - sky130_fd_pr__pfet_01v8
     - 10
     - 1
     - 1
     - X, PBA, VDDA, VDDA
   * - Sink unit
     - sky130_fd_pr__nfet_01v8
     - 0.84
     - 4
     - 2 a unit, 62
     - group net, NDAC, VSSA, VSSA
   * - Spare unit
     - sky130_fd_pr__nfet_01v8
     - 0.84
     - 4
     - 2
     - VSSA, VSSA, VSSA, VSSA
   * - Switch
     - sky130_fd_pr__nfet_01v8
     - 1
     - 0.15
     - 1 a group
     - X, line, group net, VSSA
   * - Decoder nfet
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - 6
     -
   * - Decoder pfet
     - sky130_fd_pr__pfet_01v8
     - 0.84
     - 0.15
     - 6
     -
   * - NDAC feed (bias)
     - sky130_fd_pr__pfet_01v8
     - 9.15
     - 1
     - 1
     - NDAC, PBA, VDDA, VDDA
   * - NDAC diode (bias)
     - sky130_fd_pr__nfet_01v8
     - 0.84
     - 4
     - 32
     - NDAC, NDAC, VSSA, VSSA

The groups and their lines are given in the table below. T1 is OFS3 OR OFS4
and T3 is OFS3 AND OFS4.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Group net
     - Units
     - Switch gate
   * - DB0
     - 1
     - OFS0
   * - DB1
     - 2
     - OFS1
   * - DB2
     - 4
     - OFS2
   * - DT1
     - 8
     - T1
   * - DT2
     - 8
     - OFS4
   * - DT3
     - 8
     - T3

7.2 Sink unit
-------------

The unit was sized from its current spread under the kit's mismatch model,
taken about each sample's own mean, because the diode's mismatch moves every
unit of a sample alike and leaves the steps as they are. Runs ``dac_units``
and ``dac_units_long`` (``make -C study/cells dac_sizing``, 40 samples at tt,
eight units of each size on one diode of eight at 3.25 uA, drains at 1.2 V)
gave the figures below. The area is that of the 4 x 8 array with its ring of
dummies, 60 units of 2 (L + 0.45) um by W + 1.2 um, where the 1.2 um of row
overhead is an estimate and not a drawn figure.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 18

   * - W/L (um)
     - Unit (uA)
     - Sigma within a sample (%)
     - Carry sigma, 15 units (% LSB)
     - Array (um2)
   * - 0.42/2
     - 0.459
     - 7.41
     - 28.7
     - 476
   * - 0.42/4
     - 0.422
     - 4.11
     - 15.9
     - 865
   * - 0.42/6
     - 0.414
     - 2.81
     - 10.9
     - 1254
   * - 0.42/8
     - 0.411
     - 1.95
     - 7.6
     - 1643
   * - 0.84/2
     - 0.438
     - 4.76
     - 18.4
     - 600
   * - 0.84/4
     - 0.421
     - 2.62
     - 10.2
     - 1090
   * - 0.84/6
     - 0.415
     - 2.09
     - 8.1
     - 1579
   * - 0.84/8
     - 0.413
     - 1.50
     - 5.8
     - 2069
   * - 1/5
     - 0.419
     - 2.13
     - 8.2
     - 1439
   * - 1.5/4
     - 0.424
     - 2.20
     - 8.5
     - 1442
   * - 2/4
     - 0.426
     - 1.77
     - 6.9
     - 1709

Narrow units spread much more than their gate area predicts, and length
helps more than width. 0.84/4 um is chosen because it is the best-matched
unit whose array leaves about 400 um2 of the 1500 um2 budget of
"foyer-mirrorkit architecture", Section 7.5 for the source, switches,
decoder and wiring. The next better sizes (1/5 and 1.5/4 um) take the whole
budget for the array alone. The unit current at 1.2 V is 3.7 % above the
diode's share, because the diode sits at 0.64 V and the unit at 1.2 V.

Every sink stays saturated. With X at 1.16 V and every group on (run
``dac_check``, ``make -C study/cells dac_sizing``), the switch holds its
group net at 0.69 to 1.13 V, and the sinks keep at least 0.60 V above VDSAT
(slow-cold, group DT1).

7.3 Figures of the schematic
----------------------------

Every figure below is from benches/preamp_dac.sp on the schematics of
preamp_bias and preamp_dac with the first source and feed of 5/1 um fingers
and a diode of 8 units, run ``dac`` (``make -C study/cells dac_corners``
and ``dac_samples`` on the tree of commit 872be61). X is held at 1.25 V and
each code is set with ``alter``. The table gives the corners.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss
     - ff
     - sscold
   * - lsb_ua
     - 0.486
     - 0.466
     - 0.512
     - 0.468
   * - lsb_error_pct
     - 19.7
     - 14.6
     - 26.0
     - 15.2
   * - step_max_lsb
     - 1.005
     - 1.005
     - 1.005
     - 1.006
   * - step_min_lsb
     - 0.978
     - 0.977
     - 0.979
     - 0.975
   * - dnl_max_lsb
     - 0.022
     - 0.023
     - 0.021
     - 0.025
   * - inl_max_lsb
     - 0.016
     - 0.017
     - 0.016
     - 0.019
   * - zero_code_ua
     - -0.271
     - -0.243
     - -0.353
     - -0.166
   * - rule3_margin_ua
     - -7.78
     - -6.95
     - -8.83
     - -7.06

The LSB is 15 to 26 % above IREF x 13/320 at every corner. The cause is the
width of the source and feed fingers. A 5/1 um pfet on PBA carries 0.750
uA/um at tt against 0.632 uA/um for a 25/1 um P_IN finger at the same gate
and drain voltages (16 to 23 % more over the corners, run ``dac_check``).
The source and the feed share that excess, so code 16 stays near zero, but
the LSB grows with it. The nfet units add 3.7 % (Section 7.2), and PBA runs
2.7 % below its target (0.632 against 0.65 uA/um).

The table gives the spread over 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - Min
     - Max
     - Mean
     - Sigma
   * - lsb_ua
     - 0.451
     - 0.532
     - 0.486
     - 0.017
   * - lsb_error_pct
     - 10.9
     - 31.0
     - 19.5
     - 4.3
   * - step_max_lsb
     - 1.017
     - 1.206
     - 1.080
     - 0.051
   * - step_min_lsb
     - 0.685
     - 0.969
     - 0.867
     - 0.075
   * - dnl_max_lsb
     - 0.057
     - 0.315
     - 0.151
     - 0.069
   * - inl_max_lsb
     - 0.052
     - 0.206
     - 0.124
     - 0.043
   * - zero_code_ua
     - -0.825
     - 0.511
     - -0.275
     - 0.293
   * - rule3_margin_ua
     - -12.80
     - -7.04
     - -9.22
     - 1.11

The DAC is monotonic in every sample, with its least step at 0.685 LSB. The
largest step of 1.206 LSB matches the carry sigma of Section 7.2 at about
2 sigma.

The transfer at tt (nominal devices) is given below as the current into X.

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 16 12 16 12 16

   * - Code
     - I (uA)
     - Code
     - I (uA)
     - Code
     - I (uA)
     - Code
     - I (uA)
   * - 0
     - 7.501
     - 8
     - 3.615
     - 16
     - -0.271
     - 24
     - -4.157
   * - 1
     - 7.013
     - 9
     - 3.127
     - 17
     - -0.760
     - 25
     - -4.646
   * - 2
     - 6.526
     - 10
     - 2.640
     - 18
     - -1.246
     - 26
     - -5.133
   * - 3
     - 6.038
     - 11
     - 2.151
     - 19
     - -1.735
     - 27
     - -5.621
   * - 4
     - 5.554
     - 12
     - 1.668
     - 20
     - -2.218
     - 28
     - -6.104
   * - 5
     - 5.066
     - 13
     - 1.180
     - 21
     - -2.707
     - 29
     - -6.593
   * - 6
     - 4.579
     - 14
     - 0.693
     - 22
     - -3.193
     - 30
     - -7.080
   * - 7
     - 4.091
     - 15
     - 0.205
     - 23
     - -3.682
     - 31
     - -7.568

7.4 After extraction
--------------------

The drawn DAC places the sink array, the six switches, each decoder gate in a
stack of its own and the source side by side, as the stage does. The rows of
signoff/preamp.toml run benches/preamp_dac.sp on the extracted cells with
parasitics "rc" (``signoff run signoff/preamp.toml`` on the tree of commit
fca40b9, as every figure of Sections 7.4, 7.5 and 8). The table gives the
figures at the corners and the spread over 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 37

   * - Figure
     - tt
     - ss
     - ff
     - 40 samples at tt (least to greatest)
   * - lsb_ua
     - 0.441
     - 0.427
     - 0.458
     - 0.417 to 0.475
   * - lsb_error_pct
     - 8.5
     - 5.1
     - 12.7
     -
   * - range_ua (15 LSB)
     - 6.61
     - 6.41
     - 6.87
     - 6.26 to 7.13
   * - step_min_lsb
     - 0.974
     - 0.973
     - 0.974
     - 0.740 to 0.957
   * - step_max_lsb
     - 1.015
     - 1.013
     - 1.016
     - 1.020 to 1.190
   * - dnl_max_lsb
     - 0.026
     - 0.027
     - 0.027
     - 0.064 to 0.260
   * - inl_max_lsb
     - 0.088
     - 0.078
     - 0.103
     - 0.074 to 0.258
   * - zero_code_ua
     - -0.316
     - -0.274
     - -0.401
     - -0.797 to 0.078
   * - rule3_margin_ua
     - -6.12
     - -5.53
     - -6.84
     - -9.35 to -5.82

The 10 um source and feed bring the LSB from 20 % (schematic, 5 um) to 8.5 %
above its target at tt. The rest of the excess is the 4.1 % that a 10/1 um
pfet on PBA carries over a 25/1 um finger (one ngspice run of both widths on
one PBA diode, not kept) and the units' higher drain voltage than the
diode's (Section 7.2). With the 10 um feed the row dac_lsb_error (+-5 %)
missed at tt and ff. A feed of one whole 25/1 um finger into a diode of 40
units would remove the width error at about 1000 um2 more, and a diode of 35
fingers under the 10 um feed put the LSB at -1.01, -4.09 and +2.74 % at tt,
ss and ff, but its fifth row made the bias 56.4 um tall, 3.0 um over the
strip's other cells (``signoff sim`` of dac on commit a5ff8c7). The feed is
drawn 9.15/1 um instead, into the same 32 fingers, which scales the LSB by
0.915 at no area. The table below gives the DAC after that change
(``signoff sim signoff/preamp.toml dac`` at the corners and over 40 samples at
tt on commit 75833a5, the bias and DAC of the sign-off run of Section 5 of
"Preamplifier strip"). The DAC is monotonic in every sample, and its steps,
DNL, INL, zero and range rows hold.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 37

   * - Figure
     - tt
     - ss
     - ff
     - 40 samples at tt (least to greatest)
   * - lsb_ua
     - 0.4045
     - 0.3915
     - 0.4206
     - 0.3777 to 0.4347
   * - lsb_error_pct
     - -0.42
     - -3.62
     - +3.52
     -
   * - range_ua
     - 6.068
     - 5.873
     - 6.308
     - 5.665 to 6.520
   * - dnl_max_lsb
     - 0.027
     - 0.028
     - 0.028
     - 0.037 to 0.278
   * - inl_max_lsb
     - 0.068
     - 0.060
     - 0.079
     - 0.052 to 0.250
   * - zero_code_ua
     - 0.237
     - 0.271
     - 0.157
     - -0.178 to 0.667
   * - step_max_lsb
     - 1.012
     - 1.011
     - 1.013
     - 1.025 to 1.250
   * - rule3_margin_ua
     - -4.58
     - -4.03
     - -5.26
     - -9.08 to -4.52

The largest step over the samples is 0.520 uA (tt sample 21), and half of it,
0.260 uA, is the worst residual that the dc and eye benches take from IN.
Over the samples, which the row dac_lsb_error does not judge, the LSB error
spreads from -7.03 to +7.00 % with a sigma of 3.33 %. The single feed
finger is the likely source, but the parts of that spread were not
separated.

The transfer at tt, as the current into X, is given below.

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 16 12 16 12 16

   * - Code
     - I (uA)
     - Code
     - I (uA)
     - Code
     - I (uA)
     - Code
     - I (uA)
   * - 0
     - 6.768
     - 8
     - 3.217
     - 16
     - -0.316
     - 24
     - -3.830
   * - 1
     - 6.321
     - 9
     - 2.772
     - 17
     - -0.758
     - 25
     - -4.271
   * - 2
     - 5.875
     - 10
     - 2.329
     - 18
     - -1.199
     - 26
     - -4.709
   * - 3
     - 5.429
     - 11
     - 1.884
     - 19
     - -1.641
     - 27
     - -5.149
   * - 4
     - 4.987
     - 12
     - 1.445
     - 20
     - -2.079
     - 28
     - -5.584
   * - 5
     - 4.541
     - 13
     - 1.001
     - 21
     - -2.520
     - 29
     - -6.024
   * - 6
     - 4.097
     - 14
     - 0.559
     - 22
     - -2.960
     - 30
     - -6.461
   * - 7
     - 3.651
     - 15
     - 0.116
     - 23
     - -3.401
     - 31
     - -6.900

The DAC measures 134.0 x 53.4 um, 7156 um2 (``mirrorkit cells`` on the same
tree), against about 1500 um2 in "foyer-mirrorkit architecture", Section 7.5.
The array takes 1090 um2 by the estimate of Section 7.2, and the rest goes to
the gutters and the channel, which carries 18 tracks because the group nets
run from the array to the switches. The NDAC diode of 32 fingers in four rows and
its feed grow preamp_bias from the 6304 um2 of Section 3 to 193.1 x 46.2 um,
8922 um2.

7.5 DAC rules
-------------

The table checks the three rules of "foyer-mirrorkit architecture", Section
4.3, on the schematic figures of Section 7.3, with the least N1 current of
stage 5 after the offset search from "Preamplifier stage study", Section 6.3
(59.0 uA at slow-cold) and the largest offset sigma from its Section 6.1
(1.202 uA at ff). The extracted cell gives rows dac_range (least 6.26 uA),
dac_lsb (greatest 0.475 uA, 19.2 uA against 26.0 uA for the second rule) and
dac_rule3 (at best -5.82 uA, listed in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 30 40 16

   * - Rule
     - Check
     - Result
   * - range at least 4 sigma
     - 15 x 0.451 = 6.76 uA (least sample) against 4 x 1.202 = 4.81 uA
     - met
   * - 81 LSB/2 below 0.4 I_B
     - 81 x 0.532 / 2 = 21.5 uA (largest sample) against 26.0 uA
     - met
   * - 81 (r + 0.5 uA) below 59.0 uA less 0.1 I_B
     - 65.3 uA (worst sample, rule3_margin_ua = -12.80 uA) against 52.5 uA
     - not met

The third rule cannot be met by any unit size at this LSB. Even with ideal
steps of 0.40625 uA it needs 81 x 0.703 = 56.9 uA against 52.5 uA, and it
asks for a largest step of at most 0.296 uA, while the range rule asks for
an LSB of at least 4.81 / 15 = 0.321 uA. With 61.3 uA at tt the largest step
may be 0.353 uA. The rule therefore needs a change of the plan (a finer DAC
with more codes, or more current in stage 5) before the cell can meet it.
Bringing the LSB back to 0.40625 uA would regain 81 x (0.486 - 0.406) / 2 =
3.2 uA at tt, which is not enough alone.

8 Gain trim
===========

8.1 Cell
--------

preamp_stage5 is preamp_stage with the gain trim of "foyer-mirrorkit
architecture", Section 4.6, drawn by the same generator. Its ports are, in
order, X Y G PB NBIAS VCAS GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS. Stage 5 carries
73 uA instead of 65 uA in N1 and P_IN (Section 8.4), so N1 and N1C are three
7.5 um fingers, N4A and N5 nine, P_IN four 28.2/1 um fingers and P_OUT
twelve, at the plain stage's current densities. A base finger beside N4A
makes 1.049 of three N1 units, and groups of 1, 2, 4 and 8 segments each add
about 3.0 % of three units. The base and every segment sit under a cascode
of their own, whose gate a pass switch puts on VCAS when the group's bit is
high and a pull-down puts on VSS when it is low. The base has a pfet partner
on PB that is always on, and each group has partners of its own count behind
a pfet switch on the inverted bit, so that the trim's DC current is supplied
in the stage. The table gives the
devices.

.. list-table::
   :header-rows: 1
   :widths: 22 26 9 9 12 22

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - D, G, S
   * - Base
     - sky130_fd_pr__nfet_01v8_lvt
     - 3.3
     - 1.5
     - 1
     - DB, G, VSS
   * - Segment
     - sky130_fd_pr__nfet_01v8_lvt
     - 2
     - 1.5
     - 1, 2, 4, 8
     - DGk, G, VSS
   * - Cascode
     - sky130_fd_pr__nfet_01v8_lvt
     - 2
     - 0.15
     - one a finger
     - Y, VCAS or CGk, DB or DGk
   * - Pass and pull-down
     - sky130_fd_pr__nfet_01v8
     - 0.42
     - 0.15
     - 1 each
     - VCAS, GAINk, CGk and CGk, GBk, VSS
   * - Inverter
     - nfet_01v8 and pfet_01v8
     - 0.42, 0.84
     - 0.15
     - 1 each
     - GBk, GAINk, VSS or VDD
   * - Base partner
     - sky130_fd_pr__pfet_01v8
     - 16.6
     - 1
     - 1
     - Y, PB, VDD
   * - Group partner
     - sky130_fd_pr__pfet_01v8
     - 14
     - 1.4
     - 1, 2, 4, 8
     - PDk, PB, VDD
   * - Partner switch
     - sky130_fd_pr__pfet_01v8
     - 2.5
     - 0.15
     - 1
     - Y, GBk, PDk

8.2 Sizing
----------

The first sizing drew the segments at N4A's finger width of 10 um, as the
architecture asks where the length allows (``make -C study/cells trim`` on
the tree of commit c8f7799). A step of 3 % then needs segments of 10/9.35 um
and a base of 10/5.25 um. They met the span and the steps at every corner,
but they put 1455 um2 of gate on G, against 120 um2 for N1 and N4A, and cut
stage 5's bandwidth from 281 to 88 MHz at ss at code 15. Their current also
drifts against N4A's by about 6.5 % from tt to slow-cold, so the DC current at
OUT moved by 6.05 uA over the codes there. The length therefore does not
allow N4A's width, and the segments are drawn at N4A's length of 1.5 um
instead, 2 um wide. Run ``trim_short`` (``make -C study/cells trim_short`` on
the tree of commit 6b69d13) gave the figures below on the schematic. Widths
1.8, 2.0 and 2.2 um gave spans of 2.83, 3.11 and 3.38 dB at tt, and 2.0 um
was taken. The partners were then set from the balance, which moves by about
9 uA for each micrometre of partner width and changes sign between ss and ff.
8.3 um sits where ss and ff are about equal. The table gives these first
sizes on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Figure
     - tt
     - ss
     - ff
     - sscold
   * - gain at code 0 (dB)
     - 9.855
     - 9.773
     - 9.889
     - 9.683
   * - span_db
     - 3.103
     - 3.108
     - 3.034
     - 2.838
   * - step_min_db, step_max_db
     - 0.176, 0.245
     - 0.177, 0.247
     - 0.172, 0.239
     - 0.163, 0.222
   * - balance_ua
     - 1.18
     - 3.12
     - 2.89
     - 6.54
   * - n1_move_ua
     - 0.26
     - 0.71
     - 0.65
     - 1.55

The trim bench finds the input bias that zeroes the load current from two
operating points, and takes N1's movement at each code as the load current
over stage 5's gain, because P_IN of stage 5 does not see the code. The
first form of the bench re-zeroed the load at every code with a sweep of the
input, and on the same schematic it gave the same movement within 1 nA at
tt, ss and ff (0.0571, 0.4963 and 0.8614 uA with partners of 8.4 um, runs of
``trim_short`` and of the first bench, the latter not kept). The sweeps took 16 minutes a run on
the extracted cells, so the bench was changed.

After extraction the 8.3/1 um partners left the DC current at OUT 3.03 uA
apart over the codes at ss and 2.93 uA at ff, against 1.10 uA at tt. The
drift of each device's share was then measured alone with ``make -C
study/cells trim_drift`` (deck study/cells/trim_drift.sp, tree of commit
6b97a5b). A share is the device's current over its drawn W/L share of its
reference, N1's two 10/1.5 um fingers at 65 uA for a segment and P_IN's four
25/1 um fingers at 65 uA for a partner, with the segment's drain at 0.4 V and
the partner's at VDD/2. The table gives the shares at tt and their drift to
ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Device
     - W/L (um)
     - Share at tt
     - Drift to ss (%)
     - Drift to ff (%)
   * - Segment, drawn
     - 2/1.5
     - 0.858
     - +1.24
     - -3.37
   * - Segment
     - 3/2.25
     - 0.994
     - +1.01
     - -1.82
   * - Segment
     - 3.5/2.63
     - 1.049
     - +0.51
     - -0.37
   * - Partner, first
     - 8.3/1
     - 1.048
     - -1.25
     - +1.69
   * - Partner
     - 11.2/1.2
     - 0.947
     - +0.80
     - -0.54
   * - Partner
     - 12.6/1.3
     - 0.911
     - +1.56
     - -1.45
   * - Partner, drawn
     - 14/1.4
     - 0.882
     - +2.21
     - -2.20
   * - Partner
     - 15.4/1.5
     - 0.857
     - +2.77
     - -2.86

The narrow segment gains on N1 at ss and loses at ff, and the first partner
did the opposite on P_IN, so their errors added. A longer segment tracks N1
better, but 3.5/2.63 um triples the gate on G. In an ac run of the strip at
ss with a capacitor added on G of stage 5 (run not kept), 250 fF cost
0.6 MHz of bandwidth and 0.7 dB of peaking. A longer partner instead drifts
with the segment. The partner of 14/1.4 um carries the same current at tt and
follows the segment within 1.2 % at both corners, and about 82 uA of segment
current at code 15 turns 1 % into 0.8 uA at OUT. Its series switch is 2.5 um
wide instead of 8 um, so that the taller partner keeps the stage's height,
and the wells of neighbouring partners are joined where they come nearer than
1.27 um. On the extracted cells with stage 5 at 65 uA (``signoff sim`` of
trim5 on commit 6b97a5b) the balance became 0.21, 0.89 and 0.65 uA at tt, ss
and ff, and 0.61 to 2.56 uA over 40 samples at tt.

8.3 After extraction
--------------------

The table gives the trim rows on the extracted cells, at the corners and over
40 samples at tt, in the sign-off run of commit 6da9bac ("Preamplifier
strip", Section 5), with stage 5 at 73 uA.

.. list-table::
   :header-rows: 1
   :widths: 24 13 13 13 37

   * - Figure
     - tt
     - ss
     - ff
     - 40 samples at tt (least to greatest)
   * - gain at code 0 (dB)
     - 9.805
     - 9.711
     - 9.850
     -
   * - span_db
     - 2.908
     - 2.908
     - 2.855
     - 2.874 to 2.944
   * - step_min_db
     - 0.168
     - 0.168
     - 0.166
     - 0.155 to 0.169
   * - step_max_db
     - 0.229
     - 0.230
     - 0.225
     - 0.225 to 0.238
   * - balance_ua
     - 0.53
     - 1.03
     - 1.52
     - 0.26 to 2.50
   * - n1_move_ua
     - 0.12
     - 0.24
     - 0.35
     - 0.06 to 0.61

The span covers the study's need of 2.70 dB (1.052 to 1.405 of three units
and one step more) by at least 0.15 dB at every corner and sample. It is
0.3 dB narrower than at 65 uA, because the segments keep their 2/1.5 um
against N1's larger fingers. The balance over the 40 samples has a mean of
1.28 uA and a sigma of 0.48 uA, against 1.76 uA and 0.77 uA with the first
partners, and N1 of stage 5 moves by at most 0.61 uA. The gain at tt is
given below for each code, from 9.805 dB at code 0 to 12.714 dB at code 15.

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 16 12 16 12 16

   * - Code
     - Gain (dB)
     - Code
     - Gain (dB)
     - Code
     - Gain (dB)
     - Code
     - Gain (dB)
   * - 0
     - 9.805
     - 4
     - 10.684
     - 8
     - 11.474
     - 12
     - 12.202
   * - 1
     - 10.034
     - 5
     - 10.891
     - 9
     - 11.664
     - 13
     - 12.376
   * - 2
     - 10.257
     - 6
     - 11.093
     - 10
     - 11.848
     - 14
     - 12.546
   * - 3
     - 10.475
     - 7
     - 11.291
     - 11
     - 12.030
     - 15
     - 12.714

8.4 Stage 5 at 73 uA
--------------------

The offset code can leave half the largest DAC step at IN, and stage 5's N1
moves by about 73 times that. At 65 uA stage 5's N1 fell to 43.2 to 45.4 uA
at the corners with 0.288 uA drawn from IN, under the 47.0 uA that the eye
needs ("Preamplifier strip", Section 6.3). Stage 5 therefore carries 73 uA in
N1 and P_IN, with N4A, P_OUT and the trim at their drawn ratios to them. N1
is three 7.5/1.5 um fingers and P_IN four 28.2/1 um fingers, at the plain
stage's current densities. A finger of 28.5 um was refused by the generator,
because its diffusion would lie 15.1 um from the nearest tap (rule LU.3). The
segments and partners keep their sizes, because the segment's current
depends on N1's density and not on its width. The table gives what the
change moved, from the sign-off run of commit c12712d against that of
commit 73a5d34's tree (stage 5 at 65 uA), both without samples at tt unless
named.

==============================  ================  ================
Figure                          65 uA             73 uA
==============================  ================  ================
n1_worst_ua, least of corners   43.2              51.7
supply, worst of 40 samples     1.762 mA          1.789 mA
bandwidth at ss, least of 40    104.64 MHz        109.50 MHz
trim span at ff                 3.14 dB           2.86 dB
gain at code 0 at tt            9.857 dB          9.805 dB
stage 5 area                    85.20 x 57.36 um  89.42 x 53.68 um
==============================  ================  ================

The first preamp_stage5 measured 165.5 x 62.2 um, 10290 um2, against
2783 um2 for preamp_stage then. Stage 5 now measures 89.42 x 53.68 um,
4800 um2, of which the trim takes about 3040 um2 against about 1000 um2 in
"foyer-mirrorkit architecture", Section 7.5. The trim drawn alone as
preamp_trim, with the same parts and ports G Y VCAS PB GAIN0 GAIN1 GAIN2
GAIN3 VDD VSS, measures 52.35 x 54.715 um (``mirrorkit cells``). It passes
DRC, LVS, extraction and LEF alone, and its rows are measured in stage 5.
Each bit's group, cascodes, switches, inverter and partners stand in one
stack, so that their inner nets stay in its gutter, and the stacks are as
tall as their eight parts.
