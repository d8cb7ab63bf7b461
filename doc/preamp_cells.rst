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
or below the study's 530 kHz (about 560 kHz at ff with 101 kOhm and
2.82 pF). At sscold the time constant is 7 us.

