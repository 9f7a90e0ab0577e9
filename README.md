# Brusize

Brusize sizes, draws and proves a switched-capacitor capacitance-to-voltage front end on SKY130 for a two-chip MEMS accelerometer (2 x 100 fF sensor, 10 pF of wiring per node, fs = 64 kHz). The circuit is the pseudo-differential front end of Zhang and Chan, "A low-power switched-capacitor capacitive transducer with high resolution" (Section III), on the 1.8 V devices `nfet_01v8` and `pfet_01v8`. Brusize is one Rust crate with one binary, `brusize`, which writes the schematic netlists, the GDS and the benches of every cell from a spec file. Sign-off is made by `signoff`.

This release draws the first cell, `input_pair`: the NMOS input pair of the op-amp's first stage, as a common-centroid array (ABBA in one row, BAAB in the next, in units of two fingers that share a drain) with one dummy finger at each row end, inside a closed p+ guard ring tied to `vss`. The sizes come from `specs/frontend.toml` and are placeholders until the sizing step exists.

| port | function |
| --- | --- |
| `gate_a`, `gate_b` | gates of devices A and B |
| `drain_a`, `drain_b` | drains of devices A and B |
| `tail` | common source |
| `vss` | guard ring, body and dummy gates |

## Commands

    make          # build the crate, write netlists and GDS into build/, run signoff
    make test     # cargo test, the layout check, signoff run, then print signoff/pending

Only a last line of `SIGNOFF PASS` from `signoff run signoff/frontend.toml` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row, cell and fault of the specification that is not yet built or not yet met. `make test` prints that list.

The binary has one subcommand per step:

| command | does |
| --- | --- |
| `brusize netlist --cell input_pair --out FILE` | writes the schematic netlist |
| `brusize layout --cell input_pair --out FILE` | writes the GDS |
| `brusize check-layout GDS CELL` | reads the GDS back and fails unless the two gate centroids agree within 5 nm in x and y, every row of the pair has a dummy at both ends, and a closed p+ ring surrounds the pair's diffusion |

`scripts/sweep_input_pair.sh` runs DRC, LVS and the layout check on the input pair at the corners of the generator's size range. It runs outside CI, and `doc/input_pair.md` records its last run.

`make netlists` copies the netlists just built over the committed ones in `netlists/`. They are generated files, and signoff's `rebuilt` check holds them equal to a fresh build.

## Tools

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC (Magic and KLayout), LVS (netgen), extraction, benches, rebuilt views and planted faults |
| Magic, netgen, KLayout, ngspice | called by `signoff` |
| Rust (cargo) | builds `brusize`; crates `gds21`, `serde`, `toml`, `clap`, `anyhow`, all served by the registry as named |
| SKY130 PDK | `$PDK_ROOT/sky130A` |

`.ci/run` installs the Debian packages it needs when they are missing, runs `make test` with an empty `HOME`, and fails when `signoff run` fails.

## Looking at the layout

    make views
    klayout build/gds/input_pair.gds
    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

In Magic, read the cell with `gds read build/gds/input_pair.gds` and `load input_pair`.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project.

| patch | must fail |
| --- | --- |
| `no_guard_ring.patch` | `brusize check-layout` (guard ring) |
| `no_dummies.patch` | `brusize check-layout` (dummies) |
| `m1_spacing.patch` | DRC, rule m1.2 |
