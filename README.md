# foyer-mirrorkit

foyer-mirrorkit is a Rust library of typed layout primitives for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8, __pfet_01v8 and __nfet_01v8_lvt). Each cell is described once, as one Rust value that holds the drawn shapes together with the devices and their nets. The SPICE, GDS and LEF views are all written from that value, so LVS of the GDS against the SPICE shows that the drawn connectivity is the intended one.

The library is built for photonics groups that bond detectors onto SKY130 shuttle dies. Its first design is a five-stage current-mode optical-receiver preamplifier after the Scaleable Preamplifier paper, which is not drawn yet.

## 1 Set-up

Two commands are used.

| Command | What it does |
|---|---|
| `make signoff` | builds the crate, writes every cell's views into build/ and runs `signoff run` on signoff/primitives.toml and signoff/preamp.toml (the main job) |
| `make test` | runs the crate's tests, then `make signoff` (this is what .ci/run calls) |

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
| VSS or VDD | all | met1 | mirror sources, dummies and body |

The unit arrays and guard rings of Release 1 are listed in signoff/primitives.toml already, and their rows stay in signoff/pending until they are drawn.

## 3 Command line

| Command | Result |
|---|---|
| `mirrorkit build [--out DIR]` | writes DIR/spice, DIR/gds and DIR/lef for every cell (default build/) |
| `mirrorkit cells` | prints each cell's size and area |
| `mirrorkit mirror NAME --device D --w UM --l UM [--fingers N] --ratio A:B [--out DIR]` | builds one mirror from the given parameters |
| `mirrorkit cascode NAME --device D --w UM --l UM [--cw UM --cl UM] [--fingers N] --ratio A:B [--out DIR]` | builds one cascode mirror; the cascode unit defaults to the mirror unit |
| `mirrorkit pair NAME --device D --w UM --l UM --fingers N [--out DIR]` | builds one matched pair, with W and fingers given for each side |
| `mirrorkit ratio CELL [--netlist FILE]` | the ratio bench of a mirror or cascode mirror, run inside signoff |

A bad parameter gives one line naming the parameter or rule, a non-zero exit and no files. The classes refused are a ratio side of zero, a width or length under the kit's minimum (for the cascode unit too), a value off the 5 nm grid, a width that does not split into the fingers, zero fingers, an unknown device, more fingers than a row holds, and a pair whose finger count has no common centroid in one row (an odd count).

## 4 Benches

The ratio benches simulate the extracted cell and the project's own netlist of the same cell in one deck, under signoff's header for the corner. Each input unit is fed 10 uA and the output drain is held at the input drain's voltage. The bench prints ratio_extracted, ratio_netlist, error_pct = 100 (ratio_extracted / ratio_netlist - 1) and vgs_v, the input gate-source voltage of the extracted view. For a cascode mirror the bench drives CAS at IN + 0.4 V (IN - 0.4 V for the pfet) and also prints vds_mid_v, the drain-source voltage of the input mirror device in the netlist view.

The table gives the figures of `make signoff` (`signoff run signoff/primitives.toml`) on the tree of the commit that added the cascode mirrors and pairs, with parasitics "rc". Rows ratio_n and ratio_p are locked rows, and ratio_cn and ratio_cp are the project's own, with the same limit of +-1.0 %.

| Row | Cell | error_pct tt | error_pct ss | error_pct ff | vgs_v tt / ss / ff (V) | vds_mid_v tt / ss / ff (V) |
|---|---|---|---|---|---|---|
| ratio_n | mirror_n_1to3 | -0.0037 | -0.0030 | -0.0047 | 0.796 / 0.803 / 0.796 | |
| ratio_p | mirror_p_1to3 | -0.0047 | -0.0040 | -0.0057 | 1.176 / 1.112 / 1.249 | |
| ratio_cn | cascode_n_1to3 | -0.0170 | -0.0190 | -0.0167 | 0.803 / 0.811 / 0.801 | 0.333 / 0.333 / 0.335 |
| ratio_cp | cascode_p_1to3 | -0.0113 | -0.0117 | -0.0113 | 1.179 / 1.116 / 1.253 | 0.325 / 0.323 / 0.328 |

The offset benches (benches/offset_pair_n.sp and benches/offset_pair_p.sp) hold both drains at a fixed voltage, feed the common source with 20 uA, and sweep the gate of B about the gate of A until both drain currents are equal. The voltage found is the input-referred offset. Its sigma over 40 mismatch samples at tt is a stretch row of the project, at most 2 mV, printed for the datasheet.

| Row | Cell | Common mode (V) | Offset sigma, 40 samples at tt (mV) |
|---|---|---|---|
| offset_n | pair_n | 1.0 | 1.572 |
| offset_p | pair_p | 0.3 | 1.820 |

## 5 Layout

| Path | Contents |
|---|---|
| src/ | the crate `mirrorkit` |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | cargo tests, and in tests/cases the inputs that the tests use |
| benches/ | ngspice decks of the project's own rows |
| doc/ | the design review table |
| .ci/run | continuous integration |
