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

The offset row runs 30 fixed-seed samples at each of the six corners, 180 runs of one point each, and the systematic offset row 6 more. At the rates above one offset run costs its fixed cost and one point, 11.7 s at ff_cold to 17.6 s at tt_cold, so the 186 runs take about 43 minutes of one core, 21 minutes on two. With the start-up bench (about 5 minutes on two cores) and the chopper fault against `offset_systematic` (a cargo build and six runs, about 6 minutes), CI would end near 55 minutes before the layouts of steps 6 and 7 add their checks and the extracted netlist slows every bench. The offset bench must therefore be made faster in step 5c, never given fewer samples or corners. Three places to look are the fixed cost of a run (up to 9.9 s at tt_cold), the settling periods, since the drift after 10 periods is at most 0.0054 % of full scale here, a tenth of its row, and the tolerance. Reltol 1e-3 took two thirds of the time in the tolerance study and stayed as close to its reference at tt, but it is not yet run at ss and ff (`doc/frontend.md`).
