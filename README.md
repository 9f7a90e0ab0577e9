# Brusize

Brusize sizes, draws and proves a switched-capacitor capacitance-to-voltage front end on SKY130 for a two-chip MEMS accelerometer (2 x 100 fF sensor, 10 pF of wiring per node, fs = 64 kHz). The circuit is the pseudo-differential front end of Zhang and Chan, "A low-power switched-capacitor capacitive transducer with high resolution" (Section III), on the 1.8 V devices `nfet_01v8` and `pfet_01v8`. Brusize is one Rust crate with one binary, `brusize`, which makes gm/ID tables from ngspice, sizes the circuit from them and writes the schematic netlists, the GDS and the benches of every cell. Sign-off is made by `signoff`.

This release sizes the op-amp of the front end, its constant-gm bias and every switch from `specs/frontend.toml`, and draws the first cell, `input_pair`, at the sized width, length and fingers. The input pair is the NMOS pair of the op-amp's first stage, drawn as a common-centroid array (ABBA in one row, BAAB in the next, in units of two fingers that share a drain) with one dummy finger at each row end, inside a closed p+ guard ring tied to `vss`. `doc/sizing.md` describes the op-amp and gives the predicted figures at every corner.

The crate also holds the arithmetic of the front end. `src/equations.rs` carries equations (1) to (7) of the reference paper (Section III.B) and reproduces its approximation errors and ideal output (use case 3). `src/charge.rs` steps the switched network of the front end through whole clock periods with an ideal op-amp, for the gain, the connection and the offset. `src/noise/` holds the z-domain noise model, which `brusize noise` evaluates at the six corners from the loop bench's `.noise` figures. `doc/equations.md` and `doc/noise.md` describe them and give their results.

The op-amp (`opamp`), its bias (`bias`) and the whole front end (`frontend`) exist as schematics, written from the sizing into `netlists/`, and are not laid out yet. The loop bench `benches/loop.sp` measures the op-amp's differential and common-mode phase margins, DC gain, unity-gain frequency and input noise under the integrator load at every corner of the specification, and `signoff run` holds its rows to the schematic until the layout exists. `doc/opamp.md` describes both cells and gives the results. The transfer bench `benches/transfer.sp` and the supply bench `benches/supply.sp` measure the gain, linearity and supply current of the front end at every corner, each point started from the state of equation (7) and averaged over whole clock periods. The offset bench `benches/offset.sp` measures V_o1 at C_S1 = C_S2 from each mismatch sample's own balance (30 fixed-seed samples at each of the six corners, and once per corner without mismatch), and the start-up bench `benches/startup.sp` starts the front end from 0 V through a 1 ms ramp of vdd and the references, holds `rst` until 4 periods after all of them and the bias are valid, and reads the output common mode and V_o1 50 periods later. `doc/frontend.md` describes the cell, its benches and their results, and `doc/ci_budget.md` the time that CI spends on them. The noise bench is a command of signoff, `brusize noise-bench`, run once per corner. It runs `benches/noise.sp`, the loop bench's set-up with only the input noise and the closed-loop bandwidth, reads C_f, C_FB and C_c from the netlist that signoff simulates, and prints the input-referred noise and dynamic range of the noise model (`doc/noise.md`).

| port | function |
| --- | --- |
| `gate_a`, `gate_b` | gates of devices A and B |
| `drain_a`, `drain_b` | drains of devices A and B |
| `tail` | common source |
| `vss` | guard ring, body and dummy gates |

## Commands

    make          # tables, sizing, netlists and GDS into build/, then signoff
    make test     # the same views, cargo test, the layout check, signoff run, the charge check, the prediction and noise reports, then print signoff/pending

Only a last line of `SIGNOFF PASS` from `signoff run signoff/frontend.toml` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each row, cell and fault of the specification that is not yet built or not yet met. `make test` prints that list.

The binary has one subcommand per step:

| command | does |
| --- | --- |
| `brusize tables` | writes and runs the ngspice sweeps of `nfet_01v8` and `pfet_01v8` (tt, ss and ff at -40, 27 and 125 C) and of `res_high_po` and `cap_mim_m3_1` at their corners, into `build/gmid/` unless `--out` is given, keeps the transistor tables as gzip files (`dc.txt.gz`, `noise.txt.gz`, about 1 GB in all), and prints a line on stderr as each deck finishes; with `--slice`, only the reduced grid at tt and 27 C and the passives, into the test slice `tests/cases/gmid_slice/` unless `--out` is given |
| `brusize kit-stamp` | writes `build/kit.txt`, the kit's name and folder, only when they change, so that `make` sweeps the tables again only when the kit changes |
| `brusize size specs/frontend.toml` | sizes the op-amp, bias, switches and capacitors, checks every corner and crossing, and writes `build/sizing.json` and `build/predictions.json` together or not at all; it refuses a design that breaks a limit, naming the corner and device, and where `references.v_agnd` or `references.v_r` leaves the input pair without headroom or a switch body outside the tables, it names the key and the millivolts missing |
| `brusize netlist --cell input_pair\|opamp\|bias\|frontend --out FILE` | writes a cell's schematic netlist from `build/sizing.json` |
| `brusize benches --out DIR` | writes the benches (`loop.sp`, `transfer.sp`, `supply.sp`, `offset.sp`, `startup.sp`, `noise.sp`) from `build/sizing.json` |
| `brusize charge-check` | compares the transfer bench of the last `signoff run` at tt_hot with the charge model run with the sized capacitors, and fails when the gains differ by more than 3 %, a point by more than 3 % of full scale, or the sign of V_o1 at full scale is not negative in both |
| `brusize predict` | compares the predicted current, unity-gain frequency and input noise with the loop bench of the last `signoff run` at the six corners, and fails unless every figure more than 25 % off stands in `signoff/pending` with both figures |
| `brusize noise` | evaluates the noise model at the six corners from the loop bench of the last `signoff run`, prints each term, the input-referred noise in 100 Hz and the dynamic range, and writes `build/noise.json`; it fails when a figure is missing or garbled; with `--bench-runs DIR` (`make noise` gives the noise bench of the last `signoff run`) it also fails when the noise bench's total at tt_hot lies more than 5 % from the model's |
| `brusize noise-bench` | the noise bench that signoff runs at each corner: runs `benches/noise.sp` in `$SIGNOFF_DIR` with the corner's header and netlist, values the netlist's MIM capacitors at the corner's cap corner, and prints every input and term of the noise model, then `input_noise_af` and `dynamic_range_db`; it fails, printing neither, when a variable, figure or capacitor is missing or garbled or ngspice fails |
| `brusize layout --cell input_pair --out FILE` | writes the GDS from `build/sizing.json` |
| `brusize check-layout GDS CELL` | reads the GDS back and fails unless the two gate centroids agree within 5 nm in x and y, every row of the pair has a dummy at both ends, and a closed p+ ring surrounds the pair's diffusion |

Each transistor table is one ngspice deck with one device per channel length (0.15 to 4 um) and finger width (0.42, 1, 2, 5 and 100 um), a nested sweep of V_GS and V_DS at five V_SB, and a noise run that gives the thermal and flicker drain-current noise of every device. The sizing reads every device at its own finger width, interpolated in ln W between the swept widths, and refuses a width outside them. The kit's models are binned at 0.42, 0.55, 1, 3, 5 and 7 um of width. In the tt, 27 C table made on 2026-12-21 at commit 75d9520, at V_SD = 0.9 V without body bias, a 0.42 um pfet finger needs 3 to 139 mV less V_SG than a 5 um finger for the current per um that the 5 um finger carries at gm/ID 5 to 20, least at L = 0.15 um and most at 4 um. One single-threaded ngspice process runs per deck, in its own folder, and the decks run in parallel over the cores. Three runs of `brusize tables` on an 8-core machine on 2026-12-20, with the 5 um decks of that day, took 45.6 s, 57.2 s and 54.0 s for all twelve decks, inside the 2-minute target. On 2026-12-21, at commit 5a6fe94, two clean clones ran side by side, each held to 2 cores with `taskset`. `make` with an empty `HOME` took 7 min 15 s in all: 2 min 2 s to fetch and build the crates, 103.1 s for the sweeps, and signoff's run with 183 s of planted faults. `.ci/run` took 8 min 56 s, with 98.8 s for the sweeps. With the front end's benches and the `cfb_half` fault, `.ci/run` on a clean clone of commit 8eccd96, held to 2 cores, took 23.7 minutes (`doc/ci_budget.md`). The five finger widths make each deck five times larger. On 2026-12-21, held to 2 cores, `brusize tables` took 458.0 s with them, against 114.0 s for the decks of commit cc8d591 run just before it, and `brusize size` took 29 to 30 s against 9 to 10 s, most of it reading the tables. A slice of one length and three finger widths at tt and 27 C is committed in `tests/cases/gmid_slice/`, where its note says how it was made. Every deck folder holds a stamp of the grid it was swept on (`grid.txt`), and the table reader refuses a folder whose stamps differ or are missing, naming `brusize tables` as the mend.

`cargo test` on its own needs the full tables in `build/gmid/`, so run `make tables` first (`make test` does both).

`scripts/sweep_input_pair.sh` runs DRC, LVS and the layout check on the input pair at the corners of the generator's size range and at the sized array, `scripts/reference_before_vdd.sh` probes one pfet switch with V_R up before vdd, `scripts/bias_startup.sh` ramps the supply of the bias cell at the six corners, and `scripts/chopper_drive.sh` runs the transfer bench with three drives of the input chopper. `scripts/noise_study.sh` runs the first-stage candidates of `scripts/noise_study/` and the committed sizing on the loop, transfer and supply benches and the noise model, `scripts/mismatch_study.sh` measures the kit's threshold mismatch of single-finger pairs, `scripts/summing_node_cm.sh` runs the supply bench's balanced point for 200 periods for the settled common mode of the summing nodes, and `scripts/offset_characterisation.sh` runs the offset bench with one disturbance at a time (a sink 1 % off, a cascode gate 5 mV off, 1 mV behind and ahead of the input chopper, 10 pF against 11 pF of wiring). `scripts/startup_crossings.sh` runs the start-up bench at the crossings of the specification's ranges. They run outside CI. `doc/input_pair.md`, `doc/design_review.rst`, `doc/opamp.md`, `doc/frontend.md`, `doc/noise.md` and `doc/sizing.md` record their last runs.

`make netlists` and `make benches` copy the netlists and benches just built over the committed ones in `netlists/` and `benches/`. They are generated files, and signoff's `rebuilt` check holds them equal to a fresh build. `make test` runs `brusize charge-check`, `brusize predict` and `brusize noise` after `signoff run`.

## Tools

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC (Magic and KLayout), LVS (netgen), extraction, benches, rebuilt views and planted faults |
| Magic, netgen, KLayout, ngspice | called by `signoff` |
| Rust (cargo) | builds `brusize`; crates `gds21`, `serde`, `serde_json`, `toml`, `clap`, `anyhow`, `flate2`, all served by the registry as named |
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
| `cmfb_on_first_stage.patch` | `spec:cm_phase_margin` (the SC CMFB on the folding sources makes the common-mode loop positive) |
| `equation7.patch` | the use case 3 test, `cargo test --test usecase3` (equation (7) divided by C_f instead of C_FB) |
| `cfb_half.patch` | `spec:gain` (both C_FB halves sized at half their value, so the gain doubles) |
| `chopper_open_offset.patch` | `spec:offset_systematic` (the state-1 clock branch of one input-chopper switch opened, so that one half of the op-amp's input loses its state-1 path) |
