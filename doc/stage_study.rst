==============================================================================
Preamplifier stage study
==============================================================================

1 Stage
=======

The stage is the one of "foyer-mirrorkit architecture", Section 4.1. P_IN
feeds X with I_B, the input diode N1 sinks it through the cascode N1C, the
source follower N2 drives the mirror gate G and is biased by the sink NB
(I_F), and N4A (three units of N1) sinks from Y through the cascode N5, which
P_OUT (three units of P_IN) feeds. The study adds one element to that cell, a
damping capacitor CX from X to VSS (Section 3).

The decks are study/stage.sp (stage, bias replicas) and study/chain.sp (five
stages with their bench). Every device is written as repeated X lines of one
unit with nf = 1, and only the kit models are loaded
(``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``). The bias is
made as the block will make it. PBIAS comes from a diode-connected copy of
P_IN fed by an ideal I_B, one for stages 1 to 3 and one for stages 4 and 5,
each decoupled by 2 pF to VDD only. NBIAS comes from a diode-connected copy
of NB fed by an ideal I_F, filtered by 100 kOhm and 3 pF. VCAS comes from a
diode-connected copy of N1C at I_B whose source is held at 0.3 V by an ideal
source (a triode device in the block). N1C and N5 run at that copy's current
density and body bias, so the drains of N1 and N4A sit at 0.316 to 0.323 V at
every corner (Section 5).

The table gives the devices at the chosen point (point a3 of Section 3).

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 10 12 26

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Current (uA)
   * - N1
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 1.5
     - 2
     - I_B = 65
   * - N4A
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 1.5
     - 6
     - 3 I_B = 195
   * - N1C
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.15
     - 2
     - 65
   * - N5
     - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.15
     - 6
     - 195
   * - N2
     - sky130_fd_pr__nfet_01v8_lvt
     - 20
     - 0.15
     - 2
     - I_F = 50
   * - NB
     - sky130_fd_pr__nfet_01v8
     - 4
     - 1
     - 2
     - 50
   * - P_IN
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 4
     - 65
   * - P_OUT
     - sky130_fd_pr__pfet_01v8
     - 25
     - 1
     - 12
     - 195
   * - CX
     - ideal (MOS capacitor in the block)
     -
     -
     -
     - 0.3 pF

2 Method
========

The chain is five identical stages. IN is driven by an ideal current source
in parallel with 0.5 pF, and OUT is loaded by 50 Ohm to VDD/2 through a 0 V
source that reads the load current. A second ideal source at IN stands in for
the offset DAC. Every run first finds that source's current by a DC sweep
from -20 uA to +20 uA in 50 nA steps and a second sweep of +-0.25 uA in 2 nA
steps, taking the zero crossing of the load current with ``meas``. The
operating point, the ac gain, the noise and the PSRR are then taken at that
current in the same session. The current is also rounded to the DAC's LSB
within +16 LSB and -15 LSB (code 16 adds nothing), and the operating point
and gain are taken again at the held code. The mirror ratio is read in a
separate copy of the stage core in the same deck, with I_B into X and Y held
at the voltage of X.

Mismatch uses the kit's own model, in which ngspice draws a threshold shift
per device instance (AGAUSS, scaled by 1/sqrt(W L)) when MC_MM_SWITCH is 1.
Each sample is one ngspice launch with ``.param MC_MM_SWITCH=1`` after the
library and ``.option seed=N``, seeds 1 to 40. Every point also has a nominal
run with MC_MM_SWITCH = 0. The corners are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
   * - tt
     - tt
     - 1.80
     - 27
   * - ss
     - ss
     - 1.62
     - 85
   * - ff
     - ff
     - 1.98
     - -40
   * - sscold
     - ss
     - 1.62
     - -40

``make study`` runs 1016 launches on six workers, one thread and one folder
each, and writes the tables in study/results. It took 1617 s (27 minutes) on
this machine. Every figure below is from that run. A second run of the root
``make study`` from a clean clone took 1375 s and wrote every table of
study/results byte for byte the same. Headroom is the least of
VSD - VDSAT over P_IN and P_OUT of the five stages, with VDSAT from the BSIM4
operating point. Supply current is that of the five stages. The specification
row adds 76 uA for bias and DAC.

3 Trade-off
===========

The sweep holds the cascodes at 10/0.15 um and NB at 4/1 um. The table below
gives the sampled points, worst case over the four corners and 40 samples
(study/results/montecarlo.csv, ``make study``, all corners). Gain is before
trim, headroom is at sscold, and supply current is at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 9 9 8 8 6 9 9 10 9 9 9 9

   * - Point
     - I_B / I_F (uA)
     - N1, N2 unit (um)
     - P unit (um)
     - CX (pF)
     - Ratio sigma, ff (%)
     - Offset sigma (uA)
     - Gain range (dB)
     - Bandwidth, least (MHz)
     - Peaking, most (dB)
     - Noise, most (nA)
     - Supply (mA)
     - Headroom (V)
   * - a1
     - 50 / 50
     - 5/1, 10/0.15
     - 20/1
     - 0
     - 2.59
     - 1.40
     - 41.33 to 47.37
     - 108
     - 0.24
     - 67.1
     - 1.241
     - 0.048
   * - a2
     - 50 / 50
     - 8/1.5, 10/0.15
     - 25/1
     - 0.3
     - 1.76
     - 1.04
     - 44.37 to 47.32
     - 91
     - 0.05
     - 72.5
     - 1.241
     - 0.090
   * - a3
     - 65 / 50
     - 10/1.5, 20/0.15
     - 25/1
     - 0.3
     - 1.55
     - 1.20
     - 44.76 to 47.27
     - 160
     - 3.20
     - 76.0
     - 1.539
     - 0.103
   * - a4
     - 50 / 50
     - 10/1, 10/0.15
     - 20/1
     - 0.3
     - 2.45
     - 1.34
     - 45.20 to 47.69
     - 156
     - 0.04
     - 75.0
     - 1.242
     - 0.113
   * - a5
     - 65 / 40
     - 8/1.5, 10/0.15
     - 30/1
     - 0.3
     - 1.56
     - 1.20
     - 42.99 to 47.14
     - 130
     - 0.92
     - 77.2
     - 1.487
     - 0.068
   * - a6
     - 60 / 45
     - 10/1.5, 20/0.15
     - 30/1
     - 0.3
     - 1.60
     - 1.13
     - 45.27 to 47.31
     - 148
     - 3.52
     - 74.9
     - 1.416
     - 0.127

The nominal runs move one parameter of a2 at a time. The table below gives
their figures at ss and sscold (study/results/nominal.csv, ``make study``,
nominal devices).

.. list-table::
   :header-rows: 1
   :widths: 8 30 14 14 14 14

   * - Point
     - Change from a2
     - Gain, sscold (dB)
     - Bandwidth, ss (MHz)
     - Peaking, sscold (dB)
     - Headroom, sscold (V)
   * - b1
     - CX = 0
     - 44.87
     - 274
     - 18.60
     - 0.097
   * - b2
     - CX = 0.5 pF
     - 44.87
     - 47
     - 0.00
     - 0.097
   * - b3
     - I_F = 35 uA
     - 45.25
     - 125
     - 0.06
     - 0.110
   * - b4
     - N2 unit 20/0.15 um
     - 45.54
     - 92
     - 0.02
     - 0.124
   * - b5
     - P unit 15/1 um
     - 43.88
     - 120
     - 0.02
     - 0.072
   * - b6
     - P unit 25/2 um
     - 43.71
     - 84
     - 0.01
     - 0.063
   * - b7
     - N1 unit 5/2 um
     - 28.27
     - 31
     - 0.00
     - 0.010
   * - b8
     - I_B = 70 uA
     - 40.65
     - 131
     - 0.03
     - 0.046

Three trades follow from these tables. Matching follows L more than area,
because a wider unit at the same current moves toward weak inversion and
raises gm/I_D. With N1 of 10/1 um the ratio sigma is 2.45 % (a4), and with
10/1.5 um it is 1.55 % (a3). A longer or narrower unit raises VGS(N1),
however, and at sscold each 10 mV on X costs P_IN and P_OUT the same 10 mV of
headroom, after which the current division at Y takes the gain (b7 keeps
28.27 dB). Without CX the loop X, N2, G, N1 peaks by 11.6 to 18.6 dB (b1),
because X of stages 2 to 5 carries little capacitance against the gate
capacitance on G. CX of 0.3 pF brings the peaking below 0.1 dB at N2 of
10/0.15 um, while 0.5 pF costs most of the bandwidth (b2). The wider N2 of
a3 gives back headroom but brings 1.4 to 3.2 dB of peaking.

4 Chosen point
==============

4.1 Sizes and trims
-------------------

Point a3 is chosen. It is the point that meets the second review's case S2
rule with the most margin while keeping 160 MHz at ss. I_B is 65 uA and I_F
50 uA in every stage, and the devices are those of Section 1. The offset DAC
and gain trim follow from the sampled figures (study/results/dac_trim.csv,
``make study``, worst of all corners) and are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Item
     - Value
   * - Offset DAC LSB
     - 0.42 uA
   * - Offset DAC range
     - +6.72 uA (code 0) to -6.30 uA (code 31)
   * - Gain trim, stage 5 output at code 0
     - 1.052 of three N4A units
   * - Gain trim step
     - 3.0 % of three units (0.09 unit)
   * - Gain trim range
     - 1.052 to 1.502 of three units (codes 0 to 15)
   * - Trim needed over corners and samples
     - 1.052 to 1.405 (11.8 steps)

The trim range is taken from the gain of each sample at its own corner. The
most gain that any sample needs to gain is 20 log10(1.405) = 2.95 dB
(sscold), and the least 0.44 dB (ff), so the trim works upward only, and the
base of stage 5's N4A is 1.052 of three units. The gain after trim is then
47.71 dB within +-0.12 dB, half a step, which is a hand calculation from the
untrimmed gain and not a simulation of the trim segments.

4.2 Margins
-----------

The table below gives each row of "foyer-mirrorkit architecture", Section
2.3, at point a3, worst case over the four corners and 40 samples
(study/results/spec_a3.csv, ``make study``, all corners).

.. list-table::
   :header-rows: 1
   :widths: 18 18 26 20 18

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
   * - gain after trim
     - 46.7 to 48.7 dB
     - 47.71 +- 0.12 dB
     - every corner
     - 0.88 dB
   * - bandwidth
     - at least 100 MHz
     - 160 MHz
     - ss
     - 60 MHz
   * - supply_current
     - at most 2.0 mA
     - 1.615 mA
     - tt, 1.8 V, with 76 uA of bias and DAC
     - 0.385 mA
   * - noise
     - at most 200 nA rms
     - 76.0 nA
     - ss
     - 124 nA
   * - offset after trim
     - +-2 uA at 3 sigma
     - 0.378 uA at 3 sigma, 0.209 uA largest
     - ff
     - 1.62 uA
   * - area (estimate)
     - at most 20000 um2
     - 17577 um2
     - hand calculation
     - 2423 um2
   * - psrr (stretch)
     - at least 30 dB
     - 37.7 dB
     - sscold
     - 7.7 dB

The bandwidth also meets the 120 MHz target of architecture Section 7.2 at
every corner and sample. Noise is the .noise input-referred figure from 1 kHz
to 100 MHz with the load voltage as output. The five stages take 1.539 mA at
tt, against 5 (4 I_B + I_F) = 1.550 mA by hand. The area is the drawn gate
area of one stage, 546 um2, times 3.7 (the ratio of pair_n's boundary to its
gate area), plus 35 um2 for CX at 8.5 fF/um2, which gives 2055 um2 a stage.
The other blocks are taken from architecture Section 7.5 (DAC 1500, trim 800,
bias 1500, ring 500, rails and routing 3000 um2), for 17577 um2. The stage is
larger than the 1800 um2 of that budget.

5 Headroom
==========

The table below redoes the headroom table of "foyer-mirrorkit architecture",
Section 4.2, at point a3 with the stage as connected and the bias of Section
1 (study/results/headroom_a3.csv and nominal.csv, ``make study``). X, G and
the drains are for stage 1 with nominal devices. The margin is the least VSD
- VDSAT of P_IN and P_OUT in the five stages, nominal and over 40 samples.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 12 10 12 12

   * - Corner
     - X (V)
     - G (V)
     - N1 drain (V)
     - N4A drain (V)
     - VCAS (V)
     - Margin (V)
     - Margin, samples (V)
   * - tt, 27 C, 1.80 V
     - 1.227
     - 0.647
     - 0.318
     - 0.318
     - 0.932
     - 0.436
     - 0.431
   * - ss, 85 C, 1.62 V
     - 1.268
     - 0.655
     - 0.316
     - 0.316
     - 0.952
     - 0.196
     - 0.191
   * - ff, -40 C, 1.98 V
     - 1.163
     - 0.645
     - 0.323
     - 0.323
     - 0.903
     - 0.701
     - 0.696
   * - ss, -40 C, 1.62 V
     - 1.392
     - 0.684
     - 0.319
     - 0.319
     - 1.022
     - 0.108
     - 0.103

At the slow-cold crossing 0.228 V is left across P_IN (1.62 - 1.392 V), of
which 0.108 V lies above VDSAT, and the gain there is 45.20 dB against
46.65 dB at tt. The 1.45 dB lost at slow-cold is the largest part of the trim
range of Section 4.1.

6 Offset, temperature and slow-cold
===================================

6.1 DAC rules and case S2
-------------------------

The largest offset sigma of point a3 is 1.202 uA (ff), and the largest
offset of any sample 2.63 uA. The rules of "foyer-mirrorkit architecture",
Section 4.3, and the second review's case S2 are checked below by hand at
LSB = 0.42 uA and I_B = 65 uA.

.. list-table::
   :header-rows: 1
   :widths: 34 34 14

   * - Rule
     - Check
     - Result
   * - range at least 4 sigma on each side
     - 4 x 1.202 = 4.81 uA against 15 LSB = 6.30 uA
     - met
   * - 81 LSB/2 below 0.4 I_B
     - 81 x 0.21 = 17.0 uA against 26.0 uA
     - met
   * - S2: 81 (LSB/2 + 0.5 uA) below 0.9 I_B(stage 5)
     - 81 x 0.71 = 57.5 uA against 58.5 uA
     - met, 1.0 uA in hand

The S2 rule is met only because I_B was raised from 50 to 65 uA in every
stage. At I_B = 50 uA no LSB meets it (a1, a2 and a4 in dac_trim.csv), since
it needs an LSB below 0.111 uA, while 4 sigma needs at least 0.28 to 0.37 uA.
The margin of 1.0 uA is thin. Raising only stage 5 to 70 uA gives
81 x 0.71 = 57.5 uA against 63 uA, at 5 x 4 = 20 uA more supply current and
with stage 5 no longer identical. With the held code the least N1 current in
the chain is 49.2 uA (ff), against 59.0 uA (sscold) at the exact search current.

6.2 Case S1, codes held from 27 C
---------------------------------

For every sample at tt, the DAC current found at 27 C was rounded to its code
and held, and the chain was run at -40 C and 85 C with I_B and I_F unchanged.
The table gives the result (study/results/drift.csv, ``make study``, tt at
1.8 V, 40 samples). Drift is the change of the search current from 27 C, and
the stage 5 error is 81 times the largest offset left at the held code.

.. list-table::
   :header-rows: 1
   :widths: 14 16 18 18 16 18

   * - Temp (C)
     - Least N1 (uA)
     - Gain, untrimmed (dB)
     - Bandwidth, least (MHz)
     - Drift, largest (uA)
     - Stage 5 error (uA)
   * - -40
     - 32.7
     - 46.27 to 47.09
     - 219
     - 0.424
     - 40
   * - 85
     - 40.8
     - 46.18 to 46.70
     - 164
     - 0.248
     - 27

Every stage keeps conducting at both temperatures, with at least half of I_B
in N1 at -40 C. The largest drift is 0.424 uA (81 x 0.424 = 34 uA at stage 5), below the
0.62 uA that the case's T^-0.75 law gives for a 3-sigma offset of 2.98 uA
(3 x 0.993 uA at tt). The gain spread at -40 C is 0.24 dB wider than at 27 C
(46.33 to 46.91 dB). The study does not tabulate each sample's gain change,
so the held gain code is judged by the two ranges only. The largest shift
they allow is 47.09 - 46.33 = 0.76 dB, which with the 0.12 dB of trim
residual stays inside the 1.0 dB of the gain row, with 0.12 dB in hand. The
case's rule (81 times drift and rounding well below I_B) holds, with 40 uA
against 65 uA.

6.3 Case S3, slow-cold with samples
-----------------------------------

The slow-cold crossing ran with 40 samples like every other corner. At point
a3 every sample was searched, the least N1 current after the search is
59.0 uA, the headroom is at least 0.103 V, the bandwidth at least 204 MHz and
the gain 44.76 to 45.58 dB before trim, which the trim reaches. The PSRR is
lowest there, at 37.7 dB. No row fails at slow-cold at point a3.

7 Open points
=============

No binding row is out of reach at point a3. The items below remain.

- Peaking. Point a3 peaks by up to 3.20 dB (tt). No row limits it, but it
  bears on the eye row. With N2 of 10/0.15 um and CX of 0.3 pF the peaking
  stays below 1 dB (a4 at 50 uA, a5 at 65 uA), but a4 misses the S2 rule and
  a5 keeps only 0.068 V of slow-cold headroom and 42.99 dB of gain there.
  CX at X of stage 1 only lowers the input pole, so the block should place it
  on stages 2 to 5 only, which the study has not run.
- CX is new to the stage of architecture Section 4.1. It is about 35 um2 of
  MOS capacitor a stage.
- The S2 margin is 1.0 uA (Section 6.1). A stage 5 at 70 uA gives 5.5 uA.
- The stage, at about 2055 um2, is over the 1800 um2 of the area budget. The
  estimate still leaves 2423 um2 of the 20000 um2 row.
- The gain trim is a hand calculation on the simulated gain (Section 4.1).
  The segments and their cascodes are not simulated.
