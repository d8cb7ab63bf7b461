# foyer-mirrorkit

foyer-mirrorkit is a Rust library of typed layout primitives for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8, __pfet_01v8 and __nfet_01v8_lvt). Each cell is described once, as one Rust value that holds the drawn shapes together with the devices and their nets. The SPICE, GDS and LEF views are all written from that value, so LVS of the GDS against the SPICE shows that the drawn connectivity is the intended one.

The library is built for photonics groups that bond detectors onto SKY130 shuttle dies. Its first design is a five-stage current-mode optical-receiver preamplifier after the Scaleable Preamplifier paper. Its stage, bias, offset DAC and gain trim are drawn and signed off alone, and then placed in one strip that is signed off whole after extraction, with the offset and gain codes found for each corner and mismatch sample (Sections 3 and 5).

## 1 Set-up

Two commands are used.

| Command | What it does |
|---|---|
| `make signoff` | builds the crate, writes every cell's views into build/ and runs `signoff run` on signoff/primitives.toml and signoff/preamp.toml (the main job) |
| `make test` | runs the crate's tests, `mirrorkit check-layout` on the built strip, then `make signoff` (this is what .ci/run calls) |

A change that must keep every view as it was is checked with `make views-unchanged BASE=COMMIT`, which builds that commit and this tree and lists each GDS, SPICE and LEF file that differs.

The project needs the sign-off command `signoff`, which is installed on the project's machines, together with ngspice, Magic, Netgen, KLayout and the SKY130 PDK at `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which .ci/run prints at its end.

The limits and corners are locked. They are copied from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` and included by the configurations.

## 2 Cells

The table lists the cells that are drawn now. Areas are the prBoundary of each cell, as printed by `mirrorkit cells` and as signoff reports them in `CELL.area_um2`. Each cell is written as SPICE, GDS and LEF.

| Cell | Primitive | Device | Unit W x L (um) | Fingers per unit | Ratio | Current per unit | Area (um2) |
|---|---|---|---|---|---|---|---|
| mirror_n_1to3 | Mirror | nfet_01v8 | 2 x 1 | 2 | 1:3 | 10 uA | 54.69 |
| mirror_p_1to3 | Mirror | pfet_01v8 | 8 x 1 | 2 | 1:3 | 10 uA | 95.70 |
| cascode_n_1to3 | CascodeMirror | nfet_01v8 | 2 x 1, cascode 2 x 1 | 2 | 1:3 | 10 uA | 111.58 |
| cascode_p_1to3 | CascodeMirror | pfet_01v8 | 8 x 1, cascode 8 x 1 | 2 | 1:3 | 10 uA | 195.02 |
| pair_n | MatchedPair | nfet_01v8 | 16 x 1 a side | 4 a side | 1:1 | 10 uA a side | 117.06 |
| pair_p | MatchedPair | pfet_01v8 | 16 x 1 a side | 4 a side | 1:1 | 10 uA a side | 118.28 |
| array_n_4x4 | UnitArray | nfet_01v8 | 2 x 1 | 2 | 1:1:2:4:8 | | 505.05 |
| array_p_4x4 | UnitArray | pfet_01v8 | 4 x 1 | 2 | 1:1:2:4:8 | | 619.29 |
| mirror_n_1to3_ring | GuardRing around Mirror | nfet_01v8 | 2 x 1 | 2 | 1:3 | 10 uA | 95.30 |
| mirror_p_1to3_ring | GuardRing around Mirror | pfet_01v8 | 8 x 1 | 2 | 1:3 | 10 uA | 145.53 |

A mirror is one diffusion row. The input and output fingers are placed in common centroid with shared drains, one dummy sits at each end, the sources meet on the supply rail over the tap below the row, and the drains run up to metal 2 straps.

A cascode mirror is the same mirror row with a cascode row above it. Every mirror drain (MID_IN, MID_OUT) is carried on metal 2 straps to the sources of its cascode fingers, whose gates share CAS. The cascode fingers of the input sit in the middle of the row on their own diffusion, with those of the output split on either side. The mirror gates are tied to IN through a column at the right of the cell. CAS must be biased by the user, about 0.4 V beyond IN away from the supply.

A matched pair places the fingers of A and B as B A A B in units of two fingers with shared drains, so that both centroids lie at the row's centre. The gates of A are joined above the row and those of B below it, and the two dummies and the body go to the supply rail.

The ports are labelled in the top cell of each GDS, and the LEF has one pin for each port on the same metal.

| Port | Cells | Layer | Function |
|---|---|---|---|
| IN | mirrors, cascodes | met2 | input current, diode-connected |
| OUT | mirrors, cascodes | met2 | output current |
| CAS | cascodes | met1 | cascode gate bias |
| DA, DB | pairs | met2 | drains of A and B |
| GA, GB | pairs | met1 | gates of A and B |
| S | pairs | met2 | common source |
| G | arrays | met1 | gate of every active unit |
| U, B0 to B3 | arrays | met1 | drains of the units of each net |
| VSS or VDD | all | met1 (met2 on the arrays) | mirror sources, dummies, body and ring |

A unit array is a grid of identical units of two fingers with a shared drain, all on one gate G and one source, inside a ring of dummy units. Each unit's drain belongs to the net that the array's map gives it, and the map must name every unit exactly once. Each row has its own tap rail below it and its drain straps above it. The drain nets leave on metal 1 columns at the right, the gate on a column at the left, and the rails meet on a metal 2 column at the left. The project's arrays assign their 16 units to U (1 unit), B0 (1), B1 (2), B2 (4) and B3 (8), with B1, B2 and B3 centred on the array's centre and U and B0 placed point-symmetric about it. The rows count up from the bottom.

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 | B2 | B3 | B3 | B2 |
| 2 | B3 | B0 | B1 | B3 |
| 1 | B3 | B1 | U | B3 |
| 0 | B2 | B3 | B3 | B2 |

A guard ring is a closed ring of tap, p+ in the substrate or n+ in an n-well, 0.41 um wide with contacts, local interconnect, mcon and metal 1 all the way round. Around a cell it keeps 0.505 um from the cell's shapes, which is the implant enclosure plus the implant spacing, and it is tied to the cell's supply port by metal 1 from the supply rail. A ring is signed off around the cell that it guards, never alone, so `mirrorkit build` writes no ring by itself. The generator still draws a ring around an empty box for the tests.

The fixed list of sizes in src/primitives/sizes.rs is signed off with the cells above, each with its own ratio row where it is a mirror. The list is never drawn at random. Its last five cells hold fingers wide enough to need a second tap, and the stage's P_IN unit (size_mirror_p_1to3_w25) is one of them.

Every diffusion is kept within 15 um of a tap of its own kind (LU.2 for nfets, LU.3 for pfets). Magic measures this distance to the middle line of the tap. A row whose far edge lies beyond the reach of the rail below gets a second tap strip above its gate bar, tied to the supply through the row's end columns. A cascode mirror whose cascode row lies beyond that reach gets a tap strip above the cascode row, tied through a metal 1 column at the far left. A unit array's rows must be reached by their own rail and by the rail of the row above. The last finger widths that a generator accepts at L = 1 um and 1:1 are 28.25 um for a mirror, 14.15 um for a cascode mirror (mirror and cascode units alike) and 14.15 um for an array unit's finger. A matched pair at L = 0.5 um takes fingers up to 27.425 um.

| Cell | Device | Unit W x L (um) | Fingers per unit | Ratio | Area (um2) |
|---|---|---|---|---|---|
| size_mirror_n_1to1_w0p42 | nfet_01v8 | 0.42 x 0.15 | 1 | 1:1 | 7.86 |
| size_mirror_p_1to2_w1 | pfet_01v8 | 1 x 0.5 | 1 | 1:2 | 18.91 |
| size_mirror_n_2to3_w4 | nfet_01v8 | 4 x 0.5 | 2 | 2:3 | 50.69 |
| size_mirror_p_1to8_w2 | pfet_01v8 | 2 x 1 | 1 | 1:8 | 76.23 |
| size_mirror_n_1to8_w10 | nfet_01v8 | 10 x 1 | 4 | 1:8 | 273.44 |
| size_mirror_p_1to1_w10 | pfet_01v8 | 10 x 2 | 2 | 1:1 | 116.29 |
| size_mirror_nlvt_1to4_w2 | nfet_01v8_lvt | 2 x 0.5 | 2 | 1:4 | 41.04 |
| size_mirror_p_2to3_w3 | pfet_01v8 | 3 x 0.35 | 3 | 2:3 | 47.20 |
| size_cascode_n_1to2_w1 | nfet_01v8 | 1 x 0.5, cascode 1 x 0.5 | 1 | 1:2 | 40.29 |
| size_cascode_p_1to1_w4 | pfet_01v8 | 4 x 1, cascode 2 x 0.5 | 2 | 1:1 | 80.04 |
| size_pair_n_w0p84 | nfet_01v8 | 0.84 x 0.15 a side | 2 a side | 1:1 | 17.09 |
| size_pair_p_w10 | pfet_01v8 | 10 x 0.5 a side | 2 a side | 1:1 | 53.69 |
| size_mirror_nlvt_3to10_w18p55 | nfet_01v8_lvt | 18.55 x 0.5 | 1 | 3:10 | 266.88 |
| size_mirror_p_1to3_w25 | pfet_01v8 | 25 x 1 | 1 | 1:3 | 234.20 |
| size_cascode_n_1to1_w2 | nfet_01v8 | 2 x 1, cascode 2 x 1 | 1 | 1:1 | 63.00 |
| size_cascode_nlvt_6to5_w12p15 | nfet_01v8_lvt | 12.15 x 0.15, cascode 12.15 x 0.15 | 2 | 6:5 | 219.70 |
| size_pair_p_w31p5 | pfet_01v8 | 31.5 x 0.5 a side | 2 a side | 1:1 | 113.57 |

## 3 Preamplifier cells

The preamplifier's cells are drawn from the primitives above and signed off alone in signoff/preamp.toml, and then placed as instances in the strip `preamp`, which is signed off in the same file. Every port of a cell is labelled on a metal 2 track in a channel at the top of the cell. Every cell places its parts on one floor (src/preamp/floor), which joins each pin to a metal 3 column and each column to its track. The bias places its parts freely with the columns over them, and the stage places its parts freely and joins each pin to a column that it chooses. Stage 5's trim stands in stacks with the columns over each stack, and the DAC's decoder stands in a row, each pin leaving on a metal 3 column in a gutter at the right of its part. The strip places its cells on a floor too, as instances, and routes them on its own risers and metal 4 tracks. The report "Preamplifier strip" (doc/preamp_strip.rst) gives the floorplan, the area, the rail table and the layout faults. The report "Preamplifier stage and bias cells" (doc/preamp_cells.rst) gives the devices, the sizing of the bias and the figures after extraction.

The table lists the ports.

| Cell | Ports, in order |
|---|---|
| preamp_stage | X Y G PB NBIAS VCAS VDD VSS |
| preamp_stage5 | X Y G PB NBIAS VCAS GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS |
| preamp_bias | IREF PBA PBO NBIAS VCAS NDAC VDDA VDDO VSSA |
| preamp_dac | X OFS0 OFS1 OFS2 OFS3 OFS4 PBA NDAC VDDA VSSA |
| preamp_trim | G Y VCAS PB GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS |
| preamp | IN OUT IREF OFS0 OFS1 OFS2 OFS3 OFS4 GAIN0 GAIN1 GAIN2 GAIN3 VDDA VDDO VSSA VSSO |

The strip holds, from left to right, the DAC and stage 1 inside a p-tap guard ring on VSSA, stages 2 and 3 and the bias on VDDA and VSSA, and stages 4 and 5 on VDDO and VSSO under the substrate cut (81/53), which keeps their substrate apart from VSSA. It is routed on metal 3 risers and metal 4 tracks over the cells, with 4 um metal 4 rails for the four supplies along the top. IN and OUT are on metal 4 at the left and right edges, IREF and the codes on metal 3 at the bottom edge. OUT is returned through its 50 Ohm load to a DC termination at VDDO/2, as in every bench of the project, because a load returned to ground leaves stage 5's output branch (N4A under N5) without headroom and the strip fails there. The strip is extracted with parasitics "c", because Magic's resistance extraction does not keep the split substrate.

preamp_stage holds N1 and N4A (1:3, nfet_01v8_lvt, 10/1.5 um fingers) under N1C and N5 (10/0.15 um) as one cascode mirror whose gates are the port G, the buffer N2 (four 10/0.15 um fingers), its sink NB (ten 1.6/2 um fingers of nfet_01v8), P_IN and P_OUT (1:3, 25/1 um pfet_01v8 fingers) on PB, and CX, a 0.28 pF nfet_01v8 MOS capacitor of eight 5/0.87 um fingers on X. preamp_stage5 is the same stage with the gain trim, and with 73 uA instead of 65 uA in N1 and P_IN (N1 and N1C as three 7.5 um fingers, P_IN as four 28.2/1 um fingers), so that half the largest DAC step left at IN does not starve its N1. preamp_bias takes IREF into a diode of two NB fingers, so that NB is 5:1 of it, sinks 65 uA from each of a PBA and a PBO diode (four P_IN fingers each) with 13 fingers each, feeds a VCAS diode (half an N1C finger over an nfet_01v8 of 2/1.8 um) from one P_IN finger on PBA, filters NBIAS through a triode nfet of 0.42/6.5 um and 2.8 pF, and decouples PBA to VDDA and PBO to VDDO with 2 pF each.

preamp_dac sources 16 LSB into X from one 10/1 um pfet finger on PBA and sinks 0 to 31 LSB through six series switches from 31 nfet_01v8 units on NDAC, which preamp_bias makes from a diode of sixteen units fed by another 10/1 um finger on PBA, so that the LSB is IREF x 13/320 = 0.406 uA. The units sit in a 4 x 8 array with one spare unit and a ring of dummies. Each group is paired through the array's centre, so that every group but the single unit of the LSB has its centroid there. The two MSBs drive three unary groups of 8 units through a decoder of CMOS gates (T1 = OFS3 or OFS4, OFS4 itself, T3 = OFS3 and OFS4), and the three LSBs drive groups of 1, 2 and 4 units, so that the centre carry swaps 15 units. Code 16 adds nothing.

preamp_stage5 is preamp_stage with the gain trim beside N4A: a base finger under its own cascode on VCAS, and groups of 1, 2, 4 and 8 segments (GAIN0 to GAIN3), each under a cascode whose gate a pass switch puts on VCAS when its bit is high and a pull-down puts on VSS when it is low. The base and each group have a pfet partner on PB that feeds Y with their DC current, the group's partner through a pfet switch driven by the same bit. The trim is also written alone as preamp_trim, with the same parts, so that it is signed off in DRC, LVS, extraction and LEF by itself. It is measured inside preamp_stage5.

The primitives grew four options for these cells. A unit array takes spare places, drawn as dummies with their gates tied down, so that a count that fills no rectangle still sits in one. A mirror or cascode mirror built with `gate_port()` has its gates on a port G instead of its input drain. A Transistor is one row of fingers on one gate with a dummy at each end, and it is a diode where its drain is its gate, or a MOS capacitor (without dummies) where drain and source are the supply. Its refusals are a gate on the supply, a source on the gate, drain and source on one net other than the supply, zero fingers, more fingers than a row holds, and the width, length and grid refusals of the mirrors. A cascode mirror also takes the names of its inner nets with `inner_nets()`, which the stage sets to D1 and D4, because a net map renames only the ports of a part and refuses any other net.

## 4 Command line

| Command | Result |
|---|---|
| `mirrorkit build [--out DIR]` | writes DIR/spice, DIR/gds and DIR/lef for every cell (default build/) |
| `mirrorkit cells` | prints each cell's size and area |
| `mirrorkit mirror NAME --device D --w UM --l UM [--fingers N] --ratio A:B [--out DIR]` | builds one mirror from the given parameters |
| `mirrorkit cascode NAME --device D --w UM --l UM [--cw UM --cl UM] [--fingers N] --ratio A:B [--out DIR]` | builds one cascode mirror; the cascode unit defaults to the mirror unit |
| `mirrorkit pair NAME --device D --w UM --l UM --fingers N [--out DIR]` | builds one matched pair, with W and fingers given for each side |
| `mirrorkit ratio CELL [--netlist FILE]` | the ratio bench of a mirror, cascode mirror or ringed mirror, run inside signoff |
| `mirrorkit weights CELL [--netlist FILE]` | the weight bench of a unit array, run inside signoff |
| `mirrorkit strip` | prints the strip's floorplan and its rail table |
| `mirrorkit calibrate` | finds the offset and gain codes of one corner and sample of the extracted strip in one ngspice session, inside signoff; exits non-zero when a code at the end of its range leaves its target unmet |
| `mirrorkit bench trim\|ac\|dc\|noise\|psrr\|step\|eye` | calibrates the sample as above and measures one bench in the same session, inside signoff |
| `mirrorkit check-layout GDS` | the rail and guard-ring check of a strip: fails when two of VDDA, VDDO, VSSA and VSSO are joined, when no closed p-tap loop on VSSA holds every device of the instances on IN, or on any shape it cannot read |
| `mirrorkit equations (--gm S \| --kp A/V2) --cgs F --cdb F [options]` | prints Eq. 1, 2, 5, 7, 8 and 9 of the Scaleable Preamplifier for the given device values; a missing value gives one error line |

Every command prints its options and their defaults with `--help`. A bad parameter gives one line naming the parameter or rule, a non-zero exit and no files. The classes refused are a ratio side of zero, a width or length under the kit's minimum (for the cascode unit too), a value off the 5 nm grid, a width that does not split into the fingers, zero fingers, an unknown device, more fingers than a row holds, a pair whose finger count has no common centroid in one row (an odd count), and diffusion that the cell's taps cannot bring within the latch-up distance (rule LU.2 or LU.3).

## 5 Benches

The ratio benches simulate the extracted cell and the project's own netlist of the same cell in one deck, under signoff's header for the corner. Each input unit is fed 10 uA and the output drain is held at the input drain's voltage. The bench prints ratio_extracted, ratio_netlist, error_pct = 100 (ratio_extracted / ratio_netlist - 1) and vgs_v, the input gate-source voltage of the extracted view. For a cascode mirror the bench drives CAS at IN + 0.4 V (IN - 0.4 V for the pfet), held inside 0 V to VDD, and also prints vds_mid_v, the drain-source voltage of the input mirror device in the netlist view.

The table gives the figures of `make signoff` (`signoff run signoff/primitives.toml`) on the tree of the commit that added the cascode mirrors and pairs, with parasitics "rc". Rows ratio_n and ratio_p are locked rows, and ratio_cn and ratio_cp are the project's own, with the same limit of +-1.0 %.

| Row | Cell | error_pct tt | error_pct ss | error_pct ff | vgs_v tt / ss / ff (V) | vds_mid_v tt / ss / ff (V) |
|---|---|---|---|---|---|---|
| ratio_n | mirror_n_1to3 | -0.0037 | -0.0030 | -0.0047 | 0.796 / 0.803 / 0.796 | |
| ratio_p | mirror_p_1to3 | -0.0047 | -0.0040 | -0.0057 | 1.176 / 1.112 / 1.249 | |
| ratio_cn | cascode_n_1to3 | -0.0170 | -0.0190 | -0.0167 | 0.803 / 0.811 / 0.801 | 0.333 / 0.333 / 0.335 |
| ratio_cp | cascode_p_1to3 | -0.0113 | -0.0117 | -0.0113 | 1.179 / 1.116 / 1.253 | 0.325 / 0.323 / 0.328 |

The ringed mirrors mirror_n_1to3_ring and mirror_p_1to3_ring keep the ports of the mirror inside them, so they are measured by the same ratio bench under their own names (rows ratio_ring_n and ratio_ring_p, limit +-1.0 %).

The weight bench (`mirrorkit weights CELL`) measures a unit array in the same way, with both views in one deck. U is diode-connected (its drain tied to G) and fed 10 uA, drawn out of it for the pfet array, and every drain of B0 to B3 is held at the voltage of U's drain by a VCVS and a 0 V source that reads its current. In each view weight_bK = I(BK) / 10 uA, and the bench prints weight_bK_extracted, weight_bK_netlist and error_bK_pct = 100 (weight_bK_extracted / weight_bK_netlist - 1) for K = 0 to 3, together with vgs_v of U in the extracted view. In the own netlist the weights equal the unit counts 1, 2, 4 and 8. Each error has its own row (weights_n_b0 to weights_n_b3 and weights_p_b0 to weights_p_b3), with a limit of +-1.0 % at tt, ss and ff.

The offset benches (benches/offset_pair_n.sp and benches/offset_pair_p.sp) hold both drains at a fixed voltage, feed the common source with 20 uA, and sweep the gate of B about the gate of A until both drain currents are equal. The voltage found is the input-referred offset. Its sigma over 40 mismatch samples at tt is a stretch row of the project, at most 2 mV, printed for the datasheet.

| Row | Cell | Common mode (V) | Offset sigma, 40 samples at tt (mV) |
|---|---|---|---|
| offset_n | pair_n | 1.0 | 1.572 |
| offset_p | pair_p | 0.3 | 1.820 |

The pairs of the size list have their own offset benches (benches/offset_size_pair_n.sp and benches/offset_size_pair_p.sp), which are those of pair_n and pair_p with the cell's name. The nfet sweep spans +-0.4 V because the offsets of the 0.84 x 0.15 um pair reach some hundred millivolts. The stretch limit of each is the 2 mV of the large pairs scaled by Pelgrom's law to its gate area, 2 mV x sqrt(16 um2 / (W L)) with W and L of one side, rounded to one decimal.

The next table gives the worst figure of every new row in `signoff run signoff/primitives.toml` on the tree of commit 74a4e14, with parasitics "rc". The run ended in SIGNOFF PASS, and every existing ratio row stayed met with the figures of the table above.

| Row | Cell | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|---|
| weights_n_b0 | array_n_4x4 | error_b0_pct | +-1.0 % | +0.122 % | ff | met |
| weights_n_b1 | array_n_4x4 | error_b1_pct | +-1.0 % | +0.060 % | ff | met |
| weights_n_b2 | array_n_4x4 | error_b2_pct | +-1.0 % | +0.2795 % | ff | met |
| weights_n_b3 | array_n_4x4 | error_b3_pct | +-1.0 % | +0.1697 % | ff | met |
| weights_p_b0 | array_p_4x4 | error_b0_pct | +-1.0 % | +0.062 % | ff | met |
| weights_p_b1 | array_p_4x4 | error_b1_pct | +-1.0 % | +0.0295 % | ff | met |
| weights_p_b2 | array_p_4x4 | error_b2_pct | +-1.0 % | +0.3388 % | ff | met |
| weights_p_b3 | array_p_4x4 | error_b3_pct | +-1.0 % | +0.1853 % | ff | met |
| ratio_ring_n | mirror_n_1to3_ring | error_pct | +-1.0 % | -0.0007 % | ff | met |
| ratio_ring_p | mirror_p_1to3_ring | error_pct | +-1.0 % | -0.0017 % | ff | met |
| offset_s_n | size_pair_n_w0p84 | offset sigma, 40 samples | at most 22.5 mV (stretch) | 68.21 mV | tt | missed |
| offset_s_p | size_pair_p_w10 | offset sigma, 40 samples | at most 3.6 mV (stretch) | 2.654 mV | tt | met |

The offset sigma of size_pair_n_w0p84 is three times its scaled limit, with samples from -198 mV to +108 mV. The kit's mismatch model spreads this size much more than Pelgrom's law carries over from pair_n, and the miss is listed in signoff/pending (mirrorkit:miss:offset_s_n). A stretch row gates nothing, so the verdict is not changed by it.

The ratio rows of the size list were met at tt, ss and ff in the same run. The largest error was +0.6595 % (size_mirror_p_1to2_w1 at ff), where the lone input finger shares a source region with an output finger. The crossing run of doc/crossings.rst repeats the ratio benches at ss, -40 C, 1.62 V and four other crossings outside CI.

The preamplifier benches are plain decks that signoff simulates on the extracted cells (rows in signoff/preamp.toml). benches/preamp_stage.sp feeds two stages from preamp_bias, drives X of the first through 0.5 pF and holds Y of the second at 1.2 V. It prints the first stage's current gain into the second at 1 MHz (gain_db), its -3 dB bandwidth (bw_mhz) and peaking, X, G, the drains under the cascodes, VDD - X, and the margin above VDSAT of P_IN and P_OUT, read from P_IN copies in the bench whose drains follow X and Y of the first stage. benches/preamp_bias.sp prints the current of a P_IN copy on PBA and on PBO into 1.25 V, of an NB copy on NBIAS into 0.66 V, and the drain of an N1 copy under an N1C copy on VCAS with its margin. The table gives the worst figure of each row in `signoff run signoff/preamp.toml` on the tree of commit 28a083f, at tt, ss and ff or over 40 samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| stage_gain | 8.8 to 9.6 dB | 9.07 dB (corners), 9.186 to 9.370 dB (samples) | ss |
| stage_bandwidth | at least 75 MHz | 96.1 MHz | ss |
| stage_peaking (stretch) | at most 1 dB | 0.111 dB | ff |
| stage_x | 1.10 to 1.40 V | 1.166 V | ff |
| stage_g | 0.60 to 0.72 V | 0.648 to 0.656 V | |
| stage_d1, stage_d4 | 0.24 to 0.40 V | 0.323 to 0.331 V | |
| stage_headroom | at least 0.20 V | 0.349 V | ss |
| stage_pin_margin, stage_pout_margin | at least 0.05 V | 0.196 V | ss |
| bias_pba, bias_pbo | 61.75 to 68.25 uA | 63.60 to 65.97 uA | ss, ff |
| bias_pba_spread, bias_pbo_spread | sigma/mean at most 2 % | 1.72 %, 1.84 % | samples |
| bias_nb | 45 to 55 uA | 50.83 to 51.22 uA | |
| bias_nb_samples | 40 to 60 uA | 49.16 to 52.36 uA | samples |
| bias_vcas | 0.24 to 0.40 V | 0.320 to 0.334 V | |
| bias_vcas_margin | at least 0.05 V | 0.101 V | samples |

benches/preamp_dac.sp feeds preamp_dac from preamp_bias, holds X at 1.25 V, sets each of the 32 codes with `alter` and prints the current into X at every code, the mean step (lsb_ua), its error against IREF x 13/320, the least and largest steps, DNL, INL, the current at code 16, 15 LSB of range, and the margin of the third DAC rule of the architecture. benches/preamp_trim.sp runs stage 4 into preamp_stage5 on PBO with a 50 Ohm load to VDD/2, zeroes the load current at code 0, and prints the gain of stage 5 at every code, the span and the steps, the movement of the load current over the codes (balance_ua) and that of N1 of stage 5 (n1_move_ua). Every row that is judged over 40 samples has a twin named ROW_corners at tt, ss and ff. The table gives the worst figures of the sign-off run in the CI run on commit 6da9bac.

| Row | Limit | Worst | Where |
|---|---|---|---|
| dac_lsb | 0.33 to 0.64 uA | 0.378 to 0.435 uA | samples |
| dac_lsb_error | +-5 % | -3.62 % and +3.52 % | ss, ff |
| dac_range | at least 4.81 uA | 5.67 uA | samples |
| dac_monotonic | least step at least 0.01 LSB | 0.722 LSB | samples |
| dac_dnl, dac_inl | at most 0.5 and 1.0 LSB | 0.278 and 0.250 LSB | samples |
| dac_zero | +-1.2 uA | 0.667 uA | samples |
| dac_step_max (stretch) | at most 1.5 LSB | 1.250 LSB | samples |
| dac_rule3 | margin at least 0 | -9.08 uA (listed in signoff/pending; held on the strip by n1_worst) | samples |
| trim_span | at least 2.70 dB | 2.855 dB | ff |
| trim_step_min, trim_step_max | at least 0.05 dB, at most 0.30 dB | 0.155 dB, 0.238 dB | samples |
| trim_base | 9.6 to 10.1 dB | 9.711 dB | ss |
| trim_balance | at most 3 uA | 2.50 uA over samples, 1.52 uA at the corners | samples, ff |
| trim_n1 | at most 1 uA | 0.61 uA | samples |

The strip's own benches are commands of the crate (`mirrorkit bench NAME`), which signoff runs once for each corner and sample with its header and the extracted strip. Each one starts ngspice in pipe mode with one thread, finds the sample's codes as `mirrorkit calibrate` does (offset in 5 steps on the sign of the load current, gain in 4 steps on the 1 MHz gain against 48.1 dB, which centres the gain's drift over temperature with the codes held in the specification's window, offset again, one run to round the offset to the nearer code), and then measures in the same session. The guard reads G of stage 1 at codes 16 and 8 before the first step and after the last and fails when they differ. trim prints gain_db, offset_ua (the load current over the signed gain at 1 MHz) and the codes, ac gain_db, bw_mhz, zt_kohm and peaking_db, and then held_gain_db, held_bw_mhz and held_n1_min_ua at -40 C and 85 C with the codes of 27 C (found again at 27 C when the corner runs elsewhere), dc idd_ma, the node voltages, n1_min_ua and n1_stage5_ua at the codes found, and n1_worst_ua, stage 5's N1 with the found residual cancelled at IN and half the largest DAC step (0.260 uA) drawn from IN (worst_in_ua), noise in_rms_na, psrr psrr_db, and step overshoot_pct and settle_ns. The held figures share the ac bench's session, which saves one read of the strip for each sample. eye finds its codes with the pattern's average (0.5 uA) at IN, so that the offset code cancels it, runs its own noise sweep at those codes, and drives one PRBS7 period at 155.52 Mb/s from 0 to 1 uA with 100 ps edges after 10 settling bits. Its noise is white at the largest input-referred density below 100 MHz, drawn as Gaussian samples 1 ns apart from a fixed seed and joined by straight lines as trnoise would, because trnoise in ngspice 45 gives other samples on every run whatever the seed. It prints open, height_ua (at the load, at the best phase), noise_na (the rms injected from 1 kHz to 100 MHz), n1_min_ua of stage 5 over the pattern, and the same with the offset left at its worst residual (_worst, half the largest DAC step, 0.260 uA, taken from IN, which starves stage 5) and without noise (_quiet). The preamplifier's configuration runs ngspice with KLU, which solves the extracted netlists about four times faster than Sparse 1.3 with the same figures to six digits. ngspice 45 runs no noise analysis under KLU, so the noise bench returns to Sparse 1.3 for its sweep. When a code at the end of its range leaves its target unmet, the bench prints the reason on a line of its own and its figures at that code, which the rows judge, while `mirrorkit calibrate` exits non-zero. The figures, the bench times and the eye are in "Preamplifier strip" (doc/preamp_strip.rst), Sections 5, 6 and 8.

## 6 Studies

Three studies are run by hand and never by CI. `make crossings` repeats the ratio benches of the mirrors and the stage and bias benches at five crossings of process, supply, temperature and parasitics (doc/crossings.rst, and "Preamplifier stage and bias cells", Section 5, for the preamplifier cells). `make -C study/cells` sizes the VCAS stack, the MOS capacitors and the NBIAS resistor of the bias on the schematics of the two cells, and runs both benches on them at four corners and over 40 samples, in about 4 minutes on four ngspice workers ("Preamplifier stage and bias cells", Section 2). `make -C study/cells dac`, `trim` and `trim_short` size the DAC's sink unit and the trim's segments and partners on the schematics in the same way, and `trim_drift` measures how the segment's and the partners' shares drift from tt to ss and ff (Sections 7 and 8 of that report). `make study` sizes one preamplifier stage in a five-stage chain of schematic devices at tt, ss, ff and ss at -40 C and 1.62 V, each over 40 mismatch samples, and writes its tables into study/results (doc/stage_study.rst). It takes about 27 minutes on six ngspice workers. Its chosen point runs I_B = 65 uA and I_F = 50 uA in every stage, with N1 units of 10/1.5 um on nfet_01v8_lvt, and meets every binding row of the specification in that study, with 160 MHz of bandwidth at ss as the tightest dynamic figure.

## 7 Layout

| Path | Contents |
|---|---|
| src/ | the crate `mirrorkit` |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | cargo tests, and in tests/cases the inputs that the tests use |
| benches/ | ngspice decks of the project's own rows |
| signoff/crossings.toml | the crossing study, run by `make crossings` and never by CI |
| study/ | the stage study's decks, scripts and result tables |
| doc/ | the design review table, the crossing report and the stage study |
| .ci/run | continuous integration |
