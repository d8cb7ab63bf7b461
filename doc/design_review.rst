==============================================================================
Design review findings and their coverage
==============================================================================

1 Scope
=======

This is the project's own table of the findings of "Design review of the
architecture" (R1 to R9), of the cases of the second review of the plan (S1
to S4), of the review of the Release 2 plan (D1 to D5) and of the review of
the margins plan (E1 to E6). Each entry gives the failing case, its severity,
the fix that "foyer-mirrorkit architecture" now holds and the test, row or
run that covers it. The stage study ("Preamplifier stage study", run by
``make study``) covered R1, R4, R5, R6, R7 and R9 for one stage in a
five-stage chain of schematic devices before the block was drawn, and its
figures are quoted below with their section. The numbers of the second
review's cases in Section 4.1 were checked by arithmetic.

2 Present state
===============

Release 1 is drawn. The project contains the mirrors, cascode mirrors and
matched pairs given in the table below, the unit arrays array_n_4x4 and
array_p_4x4, the ringed mirrors mirror_n_1to3_ring and mirror_p_1to3_ring, and
a fixed list of further sizes (twelve then, seventeen now, the last five
with taps on both sides of their rows). A run of ``make signoff`` (``signoff run
signoff/primitives.toml``) on the tree that added the arrays, rings and sizes
ended with SIGNOFF PASS. DRC, LVS, extraction with parasitics "rc" and the LEF
check passed for all 22 cells. The ratio rows compare the extracted ratio with
the netlist's ratio, within +-1.0 %, at the three locked corners and without
mismatch samples. In that run the largest error of the 1:3 cells was -0.019 %
(cascode_n_1to3 at ss), and that of the size list +0.6595 %
(size_mirror_p_1to2_w1 at ff). The offset rows give the sigma of the pairs'
input-referred offset over 40 mismatch samples at tt, as stretch rows. The
crossing study of the primitives and of the strip is reported in "Ratios and
the preamplifier at the supply and temperature crossings".

.. list-table::
   :header-rows: 1
   :widths: 18 14 16 12 8 10

   * - Cell
     - Device
     - Unit W x L
     - Fingers per unit
     - Ratio
     - Row
   * - mirror_n_1to3
     - nfet_01v8
     - 2 um x 1 um
     - 2
     - 1:3
     - ratio_n
   * - mirror_p_1to3
     - pfet_01v8
     - 8 um x 1 um
     - 2
     - 1:3
     - ratio_p
   * - cascode_n_1to3
     - nfet_01v8
     - 2 um x 1 um
     - 2
     - 1:3
     - ratio_cn
   * - cascode_p_1to3
     - pfet_01v8
     - 8 um x 1 um
     - 2
     - 1:3
     - ratio_cp
   * - pair_n
     - nfet_01v8
     - 16 um x 1 um a side
     - 4 a side
     - 1:1
     - offset_n (1.572 mV)
   * - pair_p
     - pfet_01v8
     - 16 um x 1 um a side
     - 4 a side
     - 1:1
     - offset_p (1.820 mV)

The equations of the Scaleable Preamplifier are held to ngspice in the cargo
tests, where the kit's channel noise came out 2.8 times the Eq. 8 thermal term
for a 10/1 um nfet_01v8_lvt at 50 uA. That case is listed in signoff/pending
as mirrorkit:miss:eq8-thermal-kit, and the noise figures come from .noise
with the kit's models, not from Eq. 8. The preamplifier's stage, bias, offset
DAC and gain trim are drawn and signed off alone in signoff/preamp.toml, and
the strip that places them is signed off there after extraction with its
calibrated benches ("Preamplifier stage and bias cells" and "Preamplifier
strip"). The entries below name the rows of that configuration that bear on
each finding.

3 Findings of the first review
==============================

The table below gives R1 to R9 of "Design review of the architecture" with
the fix now in the plan. Section numbers refer to "foyer-mirrorkit
architecture".

.. list-table::
   :header-rows: 1
   :widths: 5 34 11 28 22

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - The five stages are DC-coupled at a current gain of -3, so an error d at
       X of stage 1 appears as +81 d at X of stage 5. At I_B = 50 uA stage 5
       starves for d below -0.62 uA and stage 4 for d above +1.85 uA, and with
       an input-referred sigma of 1.6 uA about 19 of 40 samples had a dead
       stage in the ac, noise and dc benches at mid code.
     - Blocks the design.
     - The offset DAC, the gain trim and the calibration are part of Release 2.
       Every sampled figure is measured at its own sample's codes, found in the
       same ngspice session. The DAC range covers at least 4 sigma of the
       untrimmed input-referred offset, and 81 LSB/2 stays below 0.4 I_B
       (Section 4.3).
     - Stage study, Section 6.1: at the chosen point a3 the untrimmed offset
       sigma is at most 1.202 uA (ff, 40 samples), the DAC of 0.42 uA LSB spans
       +6.72 uA to -6.30 uA against 4 sigma of 4.81 uA, and 81 LSB/2 is
       17.0 uA against 0.4 I_B = 26 uA. After the offset search the least N1
       current in the chain is 59.0 uA (sscold), and 49.2 uA at the held code
       (ff). The block's DAC, trim and calibration are Release 2 and stay
       listed in signoff/pending.
   * - R2
     - The first calibration searched the gain code before the offset. On a
       starved chain every gain bit was kept, the code ended at 15, and after
       the offset search the gain was about 1.9 dB high, above the 48.7 dB
       limit.
     - Blocks the design.
     - The search order is offset, gain, then offset again, each with a fixed
       step count. The offset code is then rounded to the nearer code with one
       more run (Section 5.1).
     - ``mirrorkit calibrate`` (src/calibrate.rs) searches in this order with
       5, 4 and 5 steps and one rounding run. Tests in tests/calibrate.rs find
       codes 0 and 31, round to the nearer code either side and give a
       one-line reason past either end of the range. The order is judged by
       the binding gain row (trim.gain_db) over 40 samples and the three
       corners, met in the strip's sign-off (doc/preamp_strip.rst, Section 6).
   * - R3
     - The calibration's guard printed a device threshold voltage. Sign-off
       simulates the flat extracted netlist, whose devices are renumbered, so
       the probe named no device and every trim run exited non-zero. The
       two_fingers fault would then have been caught only by a crash.
     - Blocks the design.
     - Each sample's calibration and measurements run in one ngspice session
       (pipe mode or the shared library) with alterparam and reset. The guard
       compares a labelled net (G of stage 1) at fixed codes at the first and
       the last step (Section 5.1).
     - Each bench drives one ngspice session in pipe mode and sets codes with
       ``alter`` only. The guard reads G of stage 1 (net g1, labelled in the
       strip) at codes 16 and 8 before the first and after the last step and
       fails when the two differ by more than 1 uV (test
       ``guard_that_moves_fails``). The two_fingers fault is caught by the
       gain row's figure, not by a crash (fault two_fingers in
       signoff/preamp.toml).
   * - R4
     - The headroom table added two gate-source voltages with grounded sources
       and left out the body effect of N2 and the drain voltage of N1. As
       connected (W = 20 um, L = 0.15 um, 50 uA, ideal sources, VCAS = 1.0 V),
       X reaches 1.51 V at ss, -40 C and 1.62 V, which leaves 0.11 V for P_IN
       and P_OUT.
     - Misses rows at the slow-cold crossing.
     - N1, N1C, N2, N4A and N5 are nfet_01v8_lvt, which gives X = 1.43 V and
       0.19 V in hand at that crossing. The headroom table is the stage as
       connected (Section 4.2), and the slow-cold crossing is part of the
       crossing run (Section 2.2).
     - Stage study, Section 5: at a3 (N1 of 10/1.5 um, 65 uA) X is 1.392 V at
       ss, -40 C and 1.62 V, which leaves 0.228 V across P_IN, 0.108 V of it
       above VDSAT (0.103 V over 40 samples). The block's crossing run stays
       listed under mirrorkit:crossings. See also S3.
   * - R5
     - Mirror mismatch had been taken as 3 %. The kit's mismatch model gives a
       sigma/mean of 9.1 % for a 1:3 nfet mirror at 50 uA per unit with
       5/0.15 um units, 2.7 % at 5/0.5 um, 1.25 % at 10/1 um and 0.6 % at
       20/2 um (60 seeds). With short devices the DAC reaches only about 2.5
       sigma.
     - Misses the gain and offset rows.
     - Mirror units are sized from the kit's mismatch model by Monte Carlo in
       the stage study, against the DAC rule of R1 (Section 4.3).
     - Stage study, Section 3: over 40 samples at each corner the 1:3 ratio
       sigma of the stage at ff is 2.45 % with N1 units of 10/1 um (a4) and
       1.55 % with 10/1.5 um (a3), and the offset sigma at a3 is 1.20 uA, so
       the DAC reaches more than 4 sigma (see R1).
   * - R6
     - The gain trim left no room for current division at the four interstage
       nodes. A pfet source of L = 0.15 um has an Early voltage near 1.1 V, so
       each node loses about 18 % into it and the chain about 6.8 dB, which is
       beyond the trim.
     - Misses the gain row.
     - P_IN and P_OUT are long pfet devices (L of 1 um or more). The gain
       budget includes the division, and the trim range is centred on the
       simulated systematic loss (Section 4.1, Section 4.6).
     - Stage study, Sections 3 and 4.1: with pfet units of 25/1 um the
       untrimmed gain at a3 is 44.76 dB to 47.27 dB over the corners and
       samples against 47.7 dB, and the trim (1.052 to 1.502 of three units in
       3 % steps) is set on that loss. The trim segments are not simulated
       yet.
   * - R7
     - With uncascoded pfet sources the PSRR at 1 MHz is 12 to 22 dB for
       L = 0.5 to 2 um, below the 30 dB stretch row. These figures come from
       the reviewer's own ngspice runs of one stage's pfet and were not
       repeated. Decoupling PBIAS to VSS would make the PSRR negative.
     - Misses a stretch row.
     - PBIAS is never decoupled to VSS, and each half takes its PBIAS from its
       own VDD (Section 4.4). Stage 1's pfet sources are cascoded where
       headroom allows. Otherwise the stretch row is printed unmet with its
       best figure.
     - Stage study, Section 4.2: with PBIAS decoupled to its own VDD only, the
       PSRR at 1 MHz is at least 37.7 dB at a3 (sscold), above the 30 dB
       stretch row. The block's psrr row waits for the preamplifier.
   * - R8
     - CI overran its 60 minutes. The trim bench launched ngspice about 10
       times per sample, and the two_fingers fault re-ran the whole gain row
       in a rebuilt copy, which came to about 66 minutes before DRC, LVS and
       the other benches.
     - Blocks the design.
     - One ngspice launch per corner and sample (Section 5.1). The trim bench
       and the spec fault are timed before the CI budget is relied on
       (Section 7.6).
     - One ngspice launch per corner and sample and bench. .ci/run prints the
       time of each step. CI on a clean clone pinned to two cores took 2723 s
       on commit 2a77acf ("Preamplifier strip", Section 5). See also S4.
   * - R9
     - The area budget left out the bias decoupling and the long pfet sources
       of R6. Decoupling each bias line to a 1 MHz pole takes about 2,900 um2
       of gate, and each stage grows to about 1,800 um2, for about 24,000 um2
       against the 20,000 um2 row.
     - Misses the area row.
     - PBIAS gets no noise filter, because its noise reaches P_IN and P_OUT in
       the ratio 1 to 3 and cancels at Y. It is decoupled only to its own VDD,
       as stability needs. NBIAS gets a filter of 3 pF or less. The area
       budget is about 16,300 um2 (Section 7.5).
     - Stage study, Section 4.2: the estimate is 17577 um2, with a stage of
       about 2055 um2 (gate area times 3.7, from pair_n), above the 1800 um2
       of the budget. The area row waits for the layout of the block.

4 Cases of the second review
============================

4.1 Cases and rules
-------------------

The table below gives the four cases of issue 7, what holds for the plan as
written, and the rule that the part must follow. Numbers in the second column
were checked by arithmetic, and section numbers again refer to the plan.
Temperatures are taken as 233.15 K, 300.15 K and 358.15 K.

.. list-table::
   :header-rows: 1
   :widths: 5 27 32 22 14

   * - No.
     - Case
     - What holds for the plan
     - Rule for the part
     - Status
   * - S1
     - Every bench recalibrates at its own corner temperature, but in use the
       codes are static, the search needs a dark input and the automatic loop
       is later work. A 3-sigma chip of the 10/1 design (4.1 uA of offset) is
       trimmed at 27 C. The DAC current follows IREF, while the offset follows
       gm at fixed current (about T^-0.75). At -40 C about 0.86 uA of offset
       returns, or about 70 uA at X of stage 5 against I_B = 50 uA, and N1 of
       stage 5 cuts off in one polarity.
     - The case holds. The factor (233.15 / 300.15)^-0.75 is 1.209, a growth
       of 20.9 % or 0.855 uA, and 81 x 0.855 uA is 69 uA. At 85 C the offset
       falls by 12.4 % (0.51 uA, or 41 uA at stage 5). The rounding residual
       of up to LSB/2 (0.245 uA at the largest legal LSB, see S2) adds to the
       drift, so the worst chip at each temperature reaches 89 uA at -40 C and
       61 uA at 85 C, and stage 5 starves at both. No row can show it,
       because every run finds new codes at its own temperature.
     - Codes found at 27 C must meet the gain and bandwidth limits at -40 C
       and 85 C with both codes held. For stage 5 that means 81 times the sum
       of the offset drift and the rounding residual must stay well below
       I_B, which the mirror sizes or an offset tracking scheme must provide.
     - The ac bench (``mirrorkit bench ac``) holds the codes found at 27 C
       and measures gain, bandwidth and the least N1 current at -40 C and
       85 C in its own session, after finding the codes again at 27 C where
       the corner runs at another temperature. The project's rows held_gain
       and held_bandwidth hold it over 40 samples and the three corners
       ("Preamplifier strip", Section 6). Before the block was drawn, the stage study
       (Section 6.2) held the 27 C DAC code of every tt sample: at a3 the least
       N1 current is 32.7 uA at -40 C and 40.8 uA at 85 C, while at the 50 uA
       point a1 stage 5 fell to 7.2 uA at -40 C, as the case said.
   * - S2
     - The second offset rule allows an LSB of 0.49 uA, so a chip can keep
       LSB/2 of residual offset, which leaves 50 - 20 = 30 uA in N1 of stage
       5. The eye input (0 to 1 uA, average cancelled) swings +-0.5 uA, or
       +-40.5 uA at that node, so N1 cuts off on every bit of one polarity.
       The binding rows are small-signal or DC, and the eye row has no
       mismatch samples, so no row shows it. The case gives the LSB that would
       cure it as below 0.24 uA, with under 4 uA of range against 4 sigma
       (5.5 uA).
     - The case holds. 81 x 0.245 uA is 19.8 uA, just inside 0.4 I_B
       (20 uA), and the 30.2 uA left is less than 40.5 uA. The condition
       81 (LSB/2 + 0.5 uA) < 50 uA needs an LSB below 0.235 uA (the case
       rounds it to 0.24 uA). With that LSB the 5-bit DAC spans 31 LSB, or
       7.3 uA, which is 16 LSB (3.75 uA) on one side of code 16 and 15 LSB
       (3.52 uA) on the other, about +-3.6 uA against 4 sigma of +-5.5 uA
       (sigma 1.37 uA). Reaching 5.5 uA on each side needs an LSB of at least
       0.365 uA, so no LSB meets both conditions at I_B = 50 uA. With the
       suggested rule, an LSB of 0.365 to 0.49 uA needs I_B of 61 to 67 uA in
       stage 5, in line with about 70 uA.
     - N1 of stage 5 must keep conducting over the whole eye input at the
       worst residual offset. For stage 5, 81 (LSB/2 + 0.5 uA) must stay
       below 0.9 I_B, while the DAC still reaches 4 sigma of the untrimmed
       offset on each side. The eye bench must run at the worst residual
       offset.
     - The stage study (Section 6.1) raised I_B to 65 uA in every stage, so
       81 (0.21 + 0.5) = 57.5 uA stays below 0.9 I_B = 58.5 uA with an LSB of
       0.42 uA that still reaches 4 sigma. No LSB meets both at 50 uA. The
       eye bench runs at the codes found and again with half the largest DAC
       step (0.260 uA) taken from IN, and prints the least N1 current of
       stage 5 over the pattern in both (stretch rows eye and eye_worst,
       "Preamplifier strip", Section 8).
   * - S3
     - The operating range allows ss silicon at -40 C and 1.62 V, the
       tightest case of Section 4.2, but the locked ss corner is at 85 C.
       Only the crossing run reaches slow-cold, with the block's shortest
       bench. For the preamplifier that is the offset bench, one operating
       point at mid codes without calibration, and no row reads its figures
       (the offset row reads trim.offset_ua). A P_IN that leaves saturation
       with 0.19 V in hand would print a number, fail nothing and ship.
     - The case holds. Sections 2.2 and 2.3 give no limit for any figure at a
       crossing. Note that the 0.19 V of Section 4.2 is for N1 of 20/0.15 um,
       not the 10/1 um unit of the schematic check, whose gate-source voltage
       at 50 uA is larger, so the margin at the chosen size is not known
       until the stage study. Mismatch samples run at tt only ("Notes on
       signing off a drawn SKY130 cell", Section 2), so no row sees mismatch
       at a cold corner either.
     - At every crossing the calibrated trim, ac and noise benches must run
       with mismatch samples against the binding limits. The stage study must
       include slow-cold (ss, -40 C, 1.62 V) before layout.
     - ``make crossings`` runs the strip's calibrated trim, ac and noise
       benches at the four crossings over 40 samples each against the binding
       limits, and every row was met ("Ratios and the preamplifier at the
       supply and temperature crossings", Section 6). The stage study ran
       slow-cold with 40 samples before layout (Section 6.3).
   * - S4
     - Section 7.6 puts the four sampled benches (trim, ac, dc, noise) at about
       17 CPU-minutes. The case counts 4 x 3 corners x 40 samples = 480
       launches, 48 CPU-minutes at 6 s, and 120 launches (12 CPU-minutes) for
       two_fingers, 60 in all instead of 21. On 2 cores that adds 19.5 minutes
       to the planned 40, for 59.5 minutes against the 60-minute limit.
     - The arithmetic is right if samples ran at every corner. The installed
       command draws mismatch samples at tt only ("Notes on signing off a
       drawn SKY130 cell", Section 2), so each sampled bench is 40 launches at
       tt and one each at ss and ff. That gives the plan's 17 and 4
       CPU-minutes (see the table that follows), so the case does not hold
       for the plan on the installed command. The time per launch is open,
       because the R8 fix of "Design review of the architecture" gives about
       15 s and Section 7.6 gives 6 s.
     - The CI budget must count 42 launches per sampled bench at a launch time
       taken from the timed trim bench, and CI must end within 60 minutes on
       2 cores. Calibration runs once per corner and sample, its codes are
       stored, and the ac, dc and noise benches reuse them after one checking
       step. That step must confirm that the bench draws the same mismatch
       sample as the calibration did.
     - Codes are not reused. Signoff runs benches in parallel and in no fixed
       order, so each sampled bench calibrates its own sample in its own
       session, which also removes the checking step. The launches are
       counted as above, and the measured time of each bench and of CI on two
       cores is in "Preamplifier strip", Section 5.

4.2 CI time of the sampled benches
----------------------------------

The table below gives the launches and CPU-minutes of the sampled benches for
both readings of S4. The installed command follows the reading with samples at
tt only, and its figures are the budget that holds.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 16 14

   * - Item
     - Launches, samples at tt
     - CPU-minutes at 6 s
     - CPU-minutes at 15 s
     - Launches, samples at every corner
     - CPU-minutes at 6 s
   * - Four sampled benches
     - 168
     - 16.8
     - 42.0
     - 480
     - 48.0
   * - two_fingers fault (gain row)
     - 42
     - 4.2
     - 10.5
     - 120
     - 12.0
   * - Total
     - 210
     - 21.0
     - 52.5
     - 600
     - 60.0
   * - Minutes on 2 cores
     -
     - 10.5
     - 26.3
     -
     - 30.0

At 6 s per launch the planned CI time of 40 minutes on 2 cores stands. At 15 s
the same launches add 15.8 minutes, and CI takes about 56 minutes against the
60-minute limit, so the launch time must be measured before the budget is
relied on. If the command also runs a nominal point at tt, each sampled bench
and the fault take one launch (6 s) more.

5 Findings of the Release 2 review
==================================

The table below gives D1 to D5 of "Design review of the architecture"
(review of the Release 2 plan) with the fix that the plan now holds and what
covers it. Where the part is not drawn yet, the step of "foyer-mirrorkit
architecture", Section 8, that draws it is named, and the item stays in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 34 11 26 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - D1
     - The gain trim balanced its switched segments but not its base of 1.052
       of three N1 units, so after the offset search N1 of stage 5 moved by
       4.4 to 6.4 uA over the codes, three times the 1.0 uA that the third
       DAC rule keeps in hand. Segments of 1.8 um trimmed 2.82 dB instead of
       3.09 dB.
     - Risk to the eye and to the third DAC rule.
     - The base and every segment group get a pfet partner on PBO, segments
       are drawn at N4A's finger width, and preamp_trim has a row on the
       movement of stage 5's N1 current over the codes (at most 1 uA).
     - preamp_stage5 holds the trim with a partner on PB for the base and
       each group ("Preamplifier stage and bias cells", Section 8). Rows
       trim_n1 and trim_n1_corners hold N1's movement of stage 5 under 1 uA
       at tt, ss, ff and over 40 samples (0.94 uA at ff). Row
       trim_balance_corners, the same at OUT within 3 uA, misses at ff with
       4.25 uA and is listed in signoff/pending. Segments of N4A's 10 um
       width cut stage 5's bandwidth to 88 MHz at ss, so they are 2/1.5 um.
   * - D2
     - A binary DAC swaps all 31 sink units at the 15 to 16 carry, where the
       offsets centre, so its step error there is sqrt(31) unit sigmas, and
       the third DAC rule fails at 2 sigma.
     - Risk to the eye, and a rule of the plan fails.
     - The two MSBs become three unary groups of 8 units (or the LSB drops
       toward IREF / 28), and preamp_dac has a row on its largest step over
       mismatch, from which the rule is checked.
     - preamp_dac decodes the two MSBs to three unary groups of 8 units, so
       the centre carry swaps 15 (cargo test centre_carry_swaps_fifteen_units).
       Row dac_step_max prints the largest step over 40 samples (1.19 LSB),
       and row dac_rule3 checks the restated rule with it. The rule misses in
       every sample (at best -5.82 uA) and even with ideal steps, so it is
       listed in signoff/pending for a change of plan ("Preamplifier stage
       and bias cells", Section 7.5).
   * - D3
     - Taking CX off stage 1 raised the chain's peaking from 3.6 to 6.4 dB at
       tt for 19 MHz more bandwidth.
     - Risk to the eye and the overshoot row.
     - CX of 0.3 pF stays on every stage, and a stretch row limits peaking to
       3 dB.
     - preamp_stage holds CX as an nfet_01v8 MOS capacitor of eight 5/0.935
       um fingers, 0.300 pF at tt ("Preamplifier stage and bias cells",
       Section 2.3), and the same cell is every stage (cargo test
       stage_spice_has_the_devices_sizes_and_port_order). The stage bench
       prints the first stage's peaking (stretch row stage_peaking). The
       peaking row of the whole chain comes with the ac bench in step 4.
   * - D4
     - The eye bench took its noise level from noise.in_rms_na, which on a
       clean run does not exist yet, because benches run in parallel.
     - Risk to the eye row.
     - The eye bench runs its own .noise at the same corner and codes in the
       same session and prints the rms that it used.
     - The eye bench runs its own noise sweep at its codes in its own session
       and prints the rms that it injected (noise_na), "Preamplifier strip",
       Section 8.
   * - D5
     - The bias branches need about 100 uA at their devices' densities, not
       60 uA, the trim draws 10 to 98 uA more, and one eye transient took
       83 s on the schematic chain.
     - Risk to the CI limit.
     - The current table counts every branch and the trim, and the eye bench
       has its own line in the CI budget.
     - preamp_bias draws IREF, two PBIAS branches of 65 uA (each a whole P_IN
       copy, because every current is a whole number of the IREF diode's
       1.6/2 um fingers at 5 uA) and the VCAS branch of 16.25 uA, 156.25 uA
       by design, 56 uA over the budget table ("Preamplifier stage and bias
       cells", Section 6). The bias rows hold every branch to its target.
       .ci/run prints the time of every step. One eye run took 154 s in the
       CI run on two cores of commit 2a77acf ("Preamplifier strip",
       Section 5.1).

6 Findings of the margins review
================================

The table below gives the findings of the review of the margins plan in
"Design review of the architecture" and what covers each. The figures are
those of the sign-off run named in "Preamplifier strip", Section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 34 11 26 24

   * - No.
     - Finding and failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - E1
     - The restated third rule judged the least N1 current of stage 5 where
       40 offsets happened to land. At the worst residual the strip allows
       64.79 - 81 x 0.475 / 2 = 45.6 uA, and a tt sample low in PBO gives
       46.0 uA, both under 47.0 uA.
     - Misses a row, and the eye claim fails.
     - The dc bench also runs at the worst residual and the row is held
       there. Where it misses, stage 5 takes about 74 uA in N1 and P_IN.
     - The dc bench cancels the search's residual at IN and draws half the
       largest DAC step (0.260 uA) from IN, and rows n1_worst and
       n1_worst_corners hold stage 5's N1 there at 47.0 uA or more. At 65 uA
       the row read 43.2 to 45.4 uA at the corners, so stage 5 carries 73 uA
       in N1 and P_IN at the plain stage's densities, with N4A, P_OUT and
       the trim's base and segments at their drawn ratios to N1
       ("Preamplifier stage and bias cells", Section 8.1). The row on the
       cell's formula (dac_rule3) stays printed as unmet in signoff/pending.
   * - E2
     - The sign and magnitude DAC did not pay for its feed, and the strip
       would exceed its area row.
     - Misses the area row.
     - The binary DAC is kept, and its LSB is mended by the NDAC diode's unit
       count with 10 um feed fingers, inside the area reserve.
     - The binary DAC is kept. A diode of 35 fingers under one 10 um feed
       finger put the LSB at -1.0, -4.1 and +2.7 % at tt, ss and ff, but its
       fifth row made the bias 3.0 um taller than the strip, about 1050 um2,
       which the reserve cannot give. The feed is drawn 9.15/1 um into the
       32 fingers instead, for -0.42, -3.62 and +3.52 % with no area
       (row dac_lsb_error, "Preamplifier stage and bias cells", Section 7.4).
   * - E3
     - A target of 100 processor-minutes for the preamplifier's sign-off
       leaves no room for Release 3 within 60 minutes on two cores.
     - Release 3 misses the 60 minute limit.
     - The preamplifier's sign-off, the eye and Release 3's comparisons stay
       at most 90 processor-minutes, and the Verilog-A model runs inside each
       corner bench's session.
     - The sign-off runs ngspice with KLU, the held figures come from the ac
       bench's session, and the DAC deck shunts every node by 100 GOhm. The
       CI run on two cores of commit 2a77acf took 2723 s in all. After the
       second margins step the bench runs add up to 120 minutes with eight in
       parallel, and a CI run on two cores of commit 3d47906, with other runs
       on the other six cores, took 4339 s, over the 60 minutes
       ("Preamplifier strip", Sections 5 and 5.1). The finding is open again:
       the stage-5 trim deck (28 minutes) and the ac runs (26 minutes) are the
       places to cut. Release 3's model comparison is not built yet, so its
       share is not measured.
   * - E4
     - In the sign and magnitude DAC the source half sinks from a pfet diode
       at 0.4 to 0.56 V while the sink half sinks from X at 1.2 to 1.4 V,
       which lowers the source half's LSB by 5.5 to 6.7 %.
     - Would miss the LSB row at ss.
     - No longer applies, because the binary DAC is kept (E2).
     - No longer applies. The drawn DAC is the binary one, whose sink units
       all sink from X.
   * - E5
     - ngspice's trnoise joins its samples by straight lines, so its density
       falls as sinc^4(f NT). With NT = 5 ns only 0.63 of the rms lies below
       100 MHz, and the eye saw at most 80 % of the rms it printed.
     - Costs margin on the eye row.
     - NT is 1 ns (0.3 dB down at 100 MHz), NA is the square root of the
       largest input-referred density below 100 MHz over 2 NT, and the eye
       prints the rms that it injected over 1 kHz to 100 MHz.
     - The eye bench injects samples 1 ns apart with NA so set, joined by
       straight lines as trnoise does, from a fixed seed, because trnoise
       itself gives other samples on every run. Its noise_na is the rms of
       2 NA^2 NT sinc^4(f NT) over the band (cargo tests
       injected_rms_follows_the_sinc4_density and
       trnoise_density_is_0_287_db_down_at_100_mhz), and the rms of the
       source in an ngspice transient matches the density asked for within
       2 % (injected_rms_follows_the_density_asked_for_ngspice).
   * - E6
     - Signoff's sampled rows run at tt. The calibrated ac bench at ss over 40
       samples gave 100.53 to 104.73 MHz, a mean of 102.54 MHz and a sigma of
       1.22 MHz, 2.1 sigma above 100 MHz.
     - Costs margin on the bandwidth row.
     - The bandwidth row gets a twin over 40 samples at ss, and the mean
       there sits 4 sigma above 100 MHz. The coupling of G5 to VCAS is the
       first place to regain it.
     - Row bandwidth_ss runs the ac bench over 40 samples at ss, and rows
       held_gain_ss and held_bandwidth_ss read the same runs. G of stage 5
       runs between its supply tracks (21.9 fF to vcas became 16.5 fF), CX
       is 0.28 pF now that the trim's partners track their segments, and
       stage 5 carries 73 uA. In the run of record the bandwidth at ss has a
       least of 109.51 MHz, a mean of 111.93 MHz and a sigma of 1.31 MHz,
       9.1 sigma above 100 MHz. Both held twins at ss are met, the held gain
       with the search aimed at 48.1 dB ("Preamplifier strip", Sections 6
       and 6.2).
