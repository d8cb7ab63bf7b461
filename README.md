# foyer-mirrorkit

foyer-mirrorkit is a Rust library of typed layout primitives for the SKY130 1.8 V devices (sky130_fd_pr__nfet_01v8, __pfet_01v8 and __nfet_01v8_lvt). Each cell is described once, as one Rust value that holds the drawn shapes together with the devices and their nets. The SPICE and GDS views are both written from that value, so LVS of the GDS against the SPICE shows that the drawn connectivity is the intended one.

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

The table lists the cells that are drawn now. Areas are the prBoundary of each cell, as printed by `mirrorkit cells` and as signoff reports them in `CELL.area_um2`.

| Cell | Device | Unit W x L (um) | Fingers per unit | Ratio | Current per unit | Area (um2) |
|---|---|---|---|---|---|---|
| mirror_n_1to3 | nfet_01v8 | 2 x 1 | 2 | 1:3 | 10 uA | 54.69 |
| mirror_p_1to3 | pfet_01v8 | 8 x 1 | 2 | 1:3 | 10 uA | 95.70 |

Each mirror is one diffusion row. The input and output fingers are placed in common centroid with shared drains, one dummy sits at each end, the sources meet on the supply rail over the tap below the row, and the drains run up to metal 2 straps. The ports are labelled in the top cell.

| Port | Layer | Function |
|---|---|---|
| IN | met2 | input current, diode-connected |
| OUT | met2 | output current |
| VSS or VDD | met1 | sources, dummies and body |

The cascode mirrors, matched pairs, unit arrays and guard rings of Release 1 are listed in signoff/primitives.toml already, and their rows stay in signoff/pending until they are drawn.

## 3 Command line

| Command | Result |
|---|---|
| `mirrorkit build [--out DIR]` | writes DIR/spice and DIR/gds for every cell (default build/) |
| `mirrorkit cells` | prints each cell's size and area |
| `mirrorkit mirror NAME --device D --w UM --l UM [--fingers N] --ratio A:B [--out DIR]` | builds one mirror from the given parameters |
| `mirrorkit ratio CELL [--netlist FILE]` | the ratio bench of signoff/primitives.toml, run inside signoff |

A bad parameter (a ratio side of zero, a width or length under the kit's minimum, a value off the 5 nm grid, zero fingers, an unknown device, or more fingers than a row holds) gives one line naming the parameter or rule, a non-zero exit and no files.

## 4 Benches

The ratio benches ratio_n and ratio_p simulate the extracted cell and the project's own netlist of the same cell in one deck, under signoff's header for the corner. Each input unit is fed 10 uA and the output drain is held at the input drain's voltage. The bench prints ratio_extracted, ratio_netlist, error_pct = 100 (ratio_extracted / ratio_netlist - 1) and vgs_v, the input gate-source voltage of the extracted view.

The table gives the figures of `signoff run signoff/primitives.toml` from this commit's tree, with parasitics "rc".

| Cell | error_pct tt | error_pct ss | error_pct ff | vgs_v tt / ss / ff (V) |
|---|---|---|---|---|
| mirror_n_1to3 | -0.0037 | -0.0030 | -0.0047 | 0.796 / 0.803 / 0.796 |
| mirror_p_1to3 | -0.0047 | -0.0040 | -0.0057 | 1.176 / 1.112 / 1.249 |

The limit of both rows is +-1.0 %.

## 5 Layout

| Path | Contents |
|---|---|
| src/ | the crate `mirrorkit` |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | cargo tests, and in tests/cases the inputs that the tests use |
| doc/ | the design review table |
| .ci/run | continuous integration |
