==============================================================================
Preamplifier stage and bias cells
==============================================================================

1 Cells
=======

The stage and bias cells follow "foyer-mirrorkit architecture", Sections 4.1
and 4.4, at the point chosen in "Preamplifier stage study", Section 4. Every
device is one finger (nf = 1), repeated. Dummy fingers are not listed. Until
the generated cells exist, the hand-written netlists
tests/cases/preamp_stage_schematic.spice and
tests/cases/preamp_bias_schematic.spice stand in for them.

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
     - 20
     - 0.15
     - 2
     - VDD, X, G, VSS
   * - NB
     - sky130_fd_pr__nfet_01v8
     - 0.8
     - 1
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

NB is the study's two 4/1 um units drawn as ten 0.8/1 um fingers, so that it
is an integer ratio of the reference diode.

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
     - 0.8
     - 1
     - 2
     - IREF, IREF, VSSA, VSSA
   * - PBA sink
     - sky130_fd_pr__nfet_01v8
     - 0.8
     - 1
     - 13
     - PBA, IREF, VSSA, VSSA
   * - PBO sink
     - sky130_fd_pr__nfet_01v8
     - 0.8
     - 1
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
     - 0.319
     - 0.324
     - 0.328
     - 0.256
     - 0.072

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
     - 2.80
     - 2.77
     - 2.84
     - 2.85
   * - PBA, PBO capacitor (pF)
     - 1.99
     - 1.90
     - 2.11
     - 2.11
   * - NBIAS resistor (kOhm)
     - 276
     - 1175
     - 107
     - 5764

The PBIAS lines sit 1.06 to 1.24 V below their supplies, where the pfet
capacitor is in inversion (5.7 to 6.3 fF/um2), so 336 um2 of gate a line
gives 2 pF. The NBIAS resistor's gate is on VDDA and its source on IREF at
0.81 to 0.87 V, so its overdrive and its resistance follow the supply. It is
sized for at least 100 kOhm at every corner, which keeps the filter pole at
or below the study's 530 kHz (524 kHz at ff). At sscold the time constant is 16 us.

3 Schematic figures
===================

3.1 Corners
-----------

The bench decks benches/preamp_stage.sp and benches/preamp_bias.sp were run
on the stand-in netlists at each corner, run ``corners`` (``make -C
study/cells corners``). The stage bench has preamp_bias feeding two stages,
stage 1 driven by 1 A ac with 0.5 pF, and stage 2's Y held at 1.2 V. The
table gives the nominal figures.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - sscold
   * - gain_db
     - 9.31
     - 9.12
     - 9.37
     - 9.01
   * - bw_mhz
     - 137
     - 116
     - 165
     - 146
   * - peaking_db
     - 0.000
     - 0.002
     - 0.000
     - 0.003
   * - x_v
     - 1.225
     - 1.264
     - 1.162
     - 1.387
   * - g_v
     - 0.646
     - 0.651
     - 0.644
     - 0.680
   * - d1_v, d4_v
     - 0.319
     - 0.324
     - 0.328
     - 0.256
   * - headroom_v
     - 0.575
     - 0.356
     - 0.818
     - 0.233
   * - ipba_ua, ipbo_ua
     - 62.77
     - 61.43
     - 63.67
     - 59.21
   * - inb_ua
     - 49.25
     - 49.21
     - 49.23
     - 49.00
   * - vd1_v
     - 0.318
     - 0.320
     - 0.333
     - 0.247
   * - vd1_margin_v
     - 0.109
     - 0.080
     - 0.162
     - 0.072

The bias bench estimates the saturation voltage of its N1 copy as 2 I / gm,
from the ac current of a second copy at the same gate and drain voltages.
That estimate exceeds the BSIM4 VDSAT by 0.04 to 0.05 V, so vd1_margin_v is
conservative. By device (run ``check``), N1 and N4A of stage 1 are 0.157 V
(tt), 0.134 V (ss), 0.200 V (ff) and 0.132 V (sscold) above VDSAT, and P_IN
0.441, 0.206, 0.703 and 0.120 V.

3.2 Mismatch
------------

The same decks were run over 40 samples at tt, run ``samples`` (``make -C
study/cells samples``). The table gives the spread.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 14

   * - Figure
     - Min
     - Max
     - Mean
     - Sigma
   * - gain_db
     - 9.164
     - 9.414
     - 9.303
     - 0.054
   * - bw_mhz
     - 132.5
     - 145.6
     - 137.0
     - 2.57
   * - d1_v
     - 0.304
     - 0.338
     - 0.319
     - 0.0072
   * - ipba_ua
     - 57.80
     - 70.58
     - 62.72
     - 2.25
   * - ipbo_ua
     - 59.11
     - 68.12
     - 62.95
     - 2.09
   * - inb_ua
     - 45.52
     - 54.71
     - 49.31
     - 1.64
   * - vd1_margin_v
     - 0.091
     - 0.126
     - 0.108
     - 0.0070

3.3 Bias currents
-----------------

The pfet sources deliver less than I_B. The PBA diode carries 64.07 uA at tt
and 61.27 uA at sscold, because the sinks see VDS = PBA (0.38 to 0.76 V)
against 0.81 to 0.87 V on the reference diode. P_IN of stage 1 then carries
2 % (tt) to 5 % (sscold) less than the diode, because its VSD is lower. Over
mismatch the currents spread by 3.3 to 3.6 % (one sigma). The reference
diode, with 1.6 um2 of gate, is the likely main source, and it moves every
current of the block together. The runs do not separate the sources. I_B of stage 5 enters the third rule of "foyer-mirrorkit
architecture", Section 4.3, which the study met with 1.0 uA in hand at
65 uA. At 62.8 uA (tt) the rule fails by 1.0 uA.
