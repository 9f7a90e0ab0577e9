# CI budget

CI runs `.ci/run` on 2 cores and must end within 60 minutes. Most of its time goes to the clocked transient benches of the front end, so their cost per simulated clock period sets the budget. We measure it on the schematic now, and again on the extracted front end in step 7.

## Rate per period

Each bench deck of the `signoff run` of 2026-12-21 was run again alone, on one core held with `taskset`, two decks at a time on two cores of this machine. A point is one `reset` and a transient of 12 periods. The supply bench has 2 points and the transfer bench 7, so the difference of their run times is 5 points. That gives the cost of a point and, from the supply bench, the fixed cost of a run (model loading and the `op` that starts the CMFB node).

| corner | transfer (s) | supply (s) | loop (s) | one point of 12 periods (s) | per period (s) | fixed cost of a run (s) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 63.8 | 25.3 | 6.0 | 7.7 | 0.64 | 9.9 |
| tt_hot | 62.7 | 23.1 | 3.8 | 7.9 | 0.66 | 7.3 |
| ss_cold | 76.3 | 24.0 | 11.1 | 10.5 | 0.87 | 3.1 |
| ss_hot | 71.9 | 22.7 | 3.7 | 9.8 | 0.82 | 3.0 |
| ff_cold | 76.2 | 22.4 | 5.1 | 10.8 | 0.90 | 0.9 |
| ff_hot | 75.8 | 22.5 | 4.3 | 10.7 | 0.89 | 1.1 |

The per-period figure holds the `reset` of each point. The benches take steps of at most 250 ns between the clock edges at reltol 1e-4. In the run of 2026-12-21 of `scripts/tolerance_study.sh` (six runs at a time on six cores, tt), the transfer bench took 69 s at -40 C and 58 s at 125 C with these settings, 147 s and 156 s at reltol 1e-5 with 20 ns steps, and 38 s and 43 s at ngspice's default reltol of 1e-3 with the same step ceiling.

## Whole CI run

`.ci/run` on a clean clone of commit 8eccd96, held to cores 0 and 1 with `taskset`, on 2026-12-21:

| part | minutes |
| --- | --- |
| cargo build | 2.5 |
| gm/ID tables | 2.5 |
| sizing, netlists, layout and benches | 0.3 |
| cargo test (with its own build of 0.8) | 2.7 |
| signoff: rebuilt, LVS, extraction and DRC of the input pair | 0.1 |
| signoff: benches at six corners (loop, transfer, supply) | 4.1 |
| signoff: six faults, of which `cfb_half` (a cargo build and six transfer runs on one core) takes about 10 | 11.5 |
| charge check, predictions and noise model | 0.0 |
| total | 23.7 |

It ended with SIGNOFF OPEN and 249 cargo tests passed.

## Step 5b

Step 5b added the noise bench, about 3 s a corner, and took the gm/ID tables at five finger widths. On two cores the sweep of the tables grew from 114 s to 458 s (a measurement on 2026-12-21 on cores 6 and 7, before the tables were kept compressed). The tables are kept as gzip files of about 1 GB, because at 2.5 GB of text they and the build took the project past 3 GB, and signoff then copies the project for each planted fault without its built files over 1 MB. Five of the six fault entries then stopped on a missing table in the `signoff run` of 2026-12-21 at commit 063e6cd. The dev profile also builds without debug information, which keeps `target` near 360 MB after `cargo test` instead of 2.7 GB. In the `signoff run` of 2026-12-21 at commit 11a858a on six cores of this machine the six faults took 561 s, most of it the cargo build of each copy and the six transfer runs of `cfb_half` on one core.

`.ci/run` on a clean clone of commit 7921b5d, held to cores 0 and 1 with `taskset`, on 2026-12-21, ended green in 34.8 minutes:

| part | minutes |
| --- | --- |
| cargo build | 2.1 |
| gm/ID tables (12 decks in 563 s) | 9.4 |
| sizing, netlists, layout, benches and cargo test | about 5 |
| signoff: benches at six corners (loop, transfer, supply, noise) | 4.0 |
| signoff: six faults | 14.0 |
| total | 34.8 |

A second clean clone, of commit 75d9520, held to cores 0 and 1 on 2026-12-21 while six other cores ran the noise study and the summing-node run, ended green in 21.3 minutes:

| part | minutes |
| --- | --- |
| cargo build | 1.3 |
| gm/ID tables (12 decks in 293 s) | 4.9 |
| sizing, netlists, layout, benches and cargo test | about 3 |
| signoff: benches at six corners (loop, transfer, supply, noise) | 3.0 |
| signoff: six faults | 9.1 |
| total | 21.3 |

The first run was made on the machine of an earlier session and the second on a new machine of the same kind, both on cores 0 and 1, and we have not found why the first took 13.5 minutes longer. Every part was slower in it, the tables by a factor of 1.9. The budget below keeps the slower run.

In the slower run the tables and the faults had grown by about 7 and 2.5 minutes since step 5a, so the 186 offset runs of step 5c (about 21 minutes on two cores at the rates above) would take CI past 55 minutes unless the offset bench is made faster.

## Step 5c

The offset row runs 30 fixed-seed samples at each of the six corners, 180 runs, and the systematic offset row 6 more. Each offset run is an `op`, a settling run of 10 periods at reltol 1e-3, a `reset` and a measured run of 6 periods at reltol 1e-4 (`doc/frontend.md`). The start-up bench adds one run of 125 periods at each corner, and the chopper fault a cargo build, a sizing and 6 offset runs.

One offset run without mismatch at each corner, run alone through `signoff sim` on one core held with `taskset`, two corners at a time on two cores, on 2026-12-21 (the decks of commit 687806c):

| corner | offset run (s) |
| --- | --- |
| tt_cold | 9.2 |
| tt_hot | 15.0 |
| ss_cold | 11.4 |
| ss_hot | 13.5 |
| ff_cold | 14.6 |
| ff_hot | 10.9 |

The same decks run straight in ngspice in the same way took 10.7 to 13.6 s, so these times scatter by about 30 % from run to run on this machine. In the same day's settling-tolerance trial on a mismatch sample at ff_cold, 12 periods took 5.3 s at reltol 1e-3 and 8.5 s at 1e-4. An offset run therefore costs about 2 s of `op` and model loading, 4 s of settling and 4 s of measuring. The 186 runs of a CI run came to about 10.3 s each.

`.ci/run` on a clean clone of commit 687806c, held to cores 0 and 1 with `taskset`, on 2026-12-21, ended green in 54.5 minutes (SIGNOFF OPEN, faults 7 of 7, lock 3 of 3, cargo 325 passed, 0 failed). Characterisation and timing runs held to cores 2 to 7 shared the machine with it during about 5 of those minutes. The split is taken from the times of the files that each step wrote and from signoff's own times:

| part | minutes |
| --- | --- |
| cargo build | 1.9 |
| gm/ID tables | 8.9 |
| sizing, netlists, layout and benches | 0.9 |
| cargo test | 5.3 |
| signoff: lock, rebuilt, extraction, LVS and DRC of the input pair | 0.2 |
| signoff: benches at six corners (loop, transfer, supply, noise, offset with 186 runs, start-up) | 23.1 |
| signoff: seven faults, two at a time | 14.3 |
| charge check, predictions and noise model | 0.0 |
| total | 54.5 |

Of the 23.1 minutes of benches, the offset bench takes about 16 (186 runs on two cores) and the start-up bench about 3.3 (six runs of about 65 s). Among the faults, `cfb_half` with its six transfer runs on one core is the longest at about 9.5 minutes, and `chopper_open_offset` took 3.5 minutes (2.3 for its build and sizing, 1.2 for its six offset runs) beside it.

Two more clean clones, of commits 3c1f22d and 0d5636f (which differ from 687806c only in the deck's comment lines, the docs and the deck tests), ran side by side on cores 0 and 1 and on cores 2 and 3 on the same day, and both ended green in 62.9 minutes with the same figures. Beside each other every part ran slower: the tables took 9.6 minutes, the benches 27.7 and the faults 17.4. Two CI runs on one machine therefore overrun the 60 minutes, and one alone fits them.

| part | 687806c alone (min) | 0d5636f beside another run (min) | 04b6875 alone, later (min) |
| --- | --- | --- | --- |
| cargo build | 1.9 | 1.9 | 2.0 |
| gm/ID tables | 8.9 | 9.6 | 10.9 |
| sizing, netlists, layout and benches | 0.9 | 0.9 | 1.0 |
| cargo test | 5.3 | 5.3 | 5.8 |
| signoff: benches | 23.1 | 27.8 | 30.2 |
| signoff: faults | 14.3 | 17.5 | 16.7 |
| total | 54.5 | 62.9 | 66.7 |

A fourth clean clone, of commit 04b6875 (a reason text of `signoff/pending` after 0d5636f), ran alone on cores 0 and 1 later the same day and ended green in 66.7 minutes with the same figures as the first, to the last digit of `spec/values.csv`. Every part ran slower than in the first run alone: the tables took 10.9 minutes, cargo test 5.8, the benches 30.2 and the faults 16.7. Nothing else ran on the machine then, so its speed varies by about a fifth from hour to hour.

CI therefore does not hold the 60 minutes on two cores with a margin: it took 54.5 and 66.7 minutes alone. The 60 minutes fit with 5.5 to spare in the faster run alone, which is little against the 13.5 minutes by which two runs of the same project differed in step 5b. Step 6 brings the extracted bias and op-amp into every front-end bench, and each finger then becomes a device of its own (design review 28), so the budget must be closed again there. We tried a measured run of 4 periods instead of 6 on the 186 runs: the offsets moved by at most 35 uV, but the largest drift grew from 0.009 to 0.034 % FS against the 0.05 % row, and the saving did not show above the scatter of the run times, so the bench keeps 6. The places left to look are the `op` at the start of every offset run, the cost of a period at reltol 1e-4, the transfer bench's six runs in the `cfb_half` fault, and the sizing tests, which read the full tables several times (`tests/sizing.rs` and `tests/size_command.rs` took 96 and 81 s of the 5.3 minutes of cargo test).
