# Front end

The front end is the pseudo-differential lossy integrator of Zhang and Chan, "A low-power switched-capacitor capacitive transducer with high resolution" (Section III), around the op-amp of `doc/opamp.md`. `brusize netlist --cell frontend` writes `netlists/frontend.spice` from `build/sizing.json`, and `signoff run` rebuilds and compares it. The cell instantiates `bias` and `opamp`, which hold the `res_high_po` resistors, and adds only `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1` devices of the kit. It has no layout yet, so `signoff/frontend.toml` lists it with `layout = ""` and its rows are judged on the schematic.

## Cell

Each summing node is named by the op-amp input that it drives. `sum_n` drives `inn` and its C_f returns to `outp`, and `sum_p` drives `inp` with its C_f to `outn`. Per side the cell holds:

- C_f (CF, 1000 fF) from the summing node to the output, shorted by a `rst` switch,
- two C_FB halves (CFB, 500 fF each). Half a joins the summing node on `phi1` and the output on `phi1d`, and half b does the same on `phi2` and `phi2d`. Each half is cleared to V_AGND on both plates while the other one feeds back. Its summing-node switch opens with the fall of `phi1` or `phi2`, 50 ns before its output switch,
- C_c (CC, 100 fF) from the summing node to a drive node that is switched to V_AGND on `phi1d` and to V_R on `phi2d`, against the mass,
- the plate steering. `sense_a` joins `sum_n` on `phi1` and `sum_p` on `phi2`, and `sense_b` the reverse,
- `rst` switches from the summing node and the output to V_AGND.

The mass (`exc`) is driven to V_R on `phi1d` and to V_AGND on `phi2d`, and both plates have a `rst` switch to V_AGND. With C_S1 > C_S2 the `outp` side takes the larger packet as the mass rises, so V_o1 = V(outp) - V(outn) goes negative, as equation (7) gives. Every switch is a pfet sized in `doc/sizing.md`. The cell refuses a sizing file that makes one of them an nfet, because its drivers give only the low-active level.

The phases enter as pins. `phi1d` and `phi2d` are `phi1` and `phi2` delayed by 50 ns, and 50 ns pass between the fall of a delayed phase and the rise of the next phase.

| pin | high during | switches |
| --- | --- | --- |
| `phi1` | the first half period, less the delay and the non-overlap | `sense_a` to `sum_n` and `sense_b` to `sum_p`, C_FB half a to the summing nodes, half b cleared, CMFB refresh capacitors charged |
| `phi1d` | `phi1`, 50 ns later | half a to the outputs, mass to V_R, C_c to V_AGND, chopper state 1 |
| `phi2` | the second half period, less the delay and the non-overlap | the plates swapped, half b to the summing nodes, half a cleared, CMFB refresh capacitors across the outputs |
| `phi2d` | `phi2`, 50 ns later | half b to the outputs, mass to V_AGND, C_c to V_R, chopper state 2 |
| `rst` | power-up, until 4 clocked periods after vdd, V_AGND, V_R and the bias are valid | summing nodes, plates and outputs to V_AGND, C_f shorted |

The op-amp's `cmfb` and `load_gate` are joined, and its phase inputs come straight from the pins. Five gate drivers, one inverter per phase pin and one for `rst`, turn each pin into the gate level of its switches (`phi1_b` and so on). The sizing step sizes them at ss, -40 C and 1.62 V for an edge of 5 ns into the gates that each one drives plus 30 fF of wiring. All five come out at the least width (0.42/0.42 um), because even the heaviest load, the 74.2 fF of each phase driver, needs no more. `build/sizing.json` gives each driver's slower edge at its sized width next to the 5 ns limit. The `brusize size` run of 2026-12-21 at commit 063e6cd gives 2.99 ns for the two phase drivers and 1.60 to 1.65 ns for the delayed-phase and reset drivers.

| pin | direction | function |
| --- | --- | --- |
| `sense_a`, `sense_b` | input | fixed plates of C_S1 and C_S2 |
| `exc` | output | drives the proof mass |
| `outp`, `outn` | output | V_o1 = V(outp) - V(outn) |
| `v_agnd` | input | analog ground, 1.10 V |
| `v_r` | input | excitation reference, 1.60 V |
| `phi1`, `phi1d`, `phi2`, `phi2d` | input | clock phases, 0 to vdd |
| `rst` | input | holds the summing nodes, plates and outputs at V_AGND and shorts C_f |
| `vdd`, `vss` | supply | 1.8 V +/- 10 % and ground |

`rst` is meant for power-up. While it is high, the reset switches hold both outputs at V_AGND against the op-amp, so once the supply and the bias are up the front end draws more than the 80 uA of the supply row and V_AGND sinks most of that current. This was found in schematic runs outside CI with the clocks running after the ramp, whose decks are not kept. The supply row holds with `rst` low, as the supply bench runs it. The reference currents of the start-up bench below are those of the 1 ms ramp and do not apply while `rst` is held high after it.

## Chopper drive

The op-amp's chopper state is held by a NOR latch set by `phi1d` and `phi2d`. During each change of state both latch outputs are low for a few ns. With the pfet input chopper on those lines, all four input switches then conduct and join the two summing nodes at the moment when the mass steps and a C_FB half joins. `scripts/chopper_drive.sh` runs points 4, 5 and 7 of the transfer bench at tt_hot (C_S1 - C_S2 = 0, +33.3 and +100 fF) with three drives of the op-amp. Its run of 2026-12-21 was made on the sizing before step 5b (a 0.5 um pair, V_AGND 1.05 V and V_R 1.55 V) and gave:

| input chopper drive | V_o1 at +33.3 fF (mV) | V_o1 at +100 fF (mV) |
| --- | --- | --- |
| latch outputs, both low while switching | -33.202 | -99.608 |
| inverted latch outputs, break before make | -33.235 | -99.686 |
| all three choppers frozen in state 1 (no chopping) | -33.240 | -99.720 |

On that sizing the overlap cost 0.11 % of gain and no linearity that the bench can resolve. The input chopper now takes the latch outputs through two minimum inverters (`state1_b`, `state2_b`), so that it breaks before it makes, and it came within 0.04 % of the frozen chopper.

The run of 2026-12-21 on the resized stage (the netlists of commit 063e6cd, V_AGND 1.10 V) reverses the order:

| input chopper drive | V_o1 at +33.3 fF (mV) | V_o1 at +100 fF (mV) |
| --- | --- | --- |
| latch outputs, both low while switching | -33.228 | -99.669 |
| inverted latch outputs, break before make (committed) | -33.107 | -99.289 |
| all three choppers frozen in state 1 (no chopping) | -33.193 | -99.574 |

The committed drive now reads 0.29 % below the frozen chopper and 0.38 % below the latch drive. The pair's gates now carry about 1 pF each, and for the moment that the input chopper is open they are left floating, where before they carried 20 fF. The cause has not been studied further, and the difference lies far inside the gain row. The demodulating choppers keep the latch outputs. Their pfets still overlap and their nfets still break for a moment, which moves current inside the op-amp only and is settled by the loop.

## Benches

`brusize benches` writes `benches/transfer.sp` and `benches/supply.sp`. The sensor is C_S0 +/- dC (C_S1 - C_S2 = 2 dC) with 10 pF of wiring from each of its three nodes to ground. Clocks and references are ideal sources, with 50 ns between the fall of `phi1d` and the rise of `phi2` and 50 ns from `phi1` to `phi1d`, and `rst` stays low. Each point of a bench is one transient of 12 periods in one ngspice run, set up as follows:

- t = 0 lies 200 ns before `phi1` falls, with `phi1` and `phi1d` high. The `.ic` puts the outputs at V_AGND -/+ V_o1/2 of equation (7), computed with the sized C_FB of the netlist (2 x 500.23 fF), and both summing nodes at V_AGND.
- The CMFB node has no DC path, so an `op` first reads `bias_p`, where the CMFB node settles when the output common mode is at V_AGND, and the `.ic` starts it there.
- Every net that the `.ic` names is read back at t = 0. The point is void when one reads more than 1 mV off or does not exist, when the output common mode averaged over the first period lies more than 50 mV from V_AGND, or when the run ends short of its last period. A void point prints `void:` and the bench prints no figures, which signoff counts as a row not measured.
- V_o1 and the vdd current are averaged over periods 11 and 12. Each window is integrated (`meas integ`) and divided by its length. ngspice's `meas avg` ends a window at the last time point inside it and divides by that shorter span, and on the chopper's ripple under mismatch it read single periods up to 0.12 mV off (a tt_hot sample on 2026-12-21). The change from `avg` to `integ` came in step 5c, after the results below. The difference of the two V_o1 averages is the drift, printed as `drift_pct` (the largest of the points, in per cent of the 100 mV full scale) and held by the project rows `transfer_drift` and `supply_drift` at 0.05 %. It never voids gain or linearity.
- Each run sets reltol to 1e-4 after every `reset`, because `reset` drops the options, and takes steps of at most 250 ns between the clock edges. The accuracy of these settings is given below.

`scripts/tolerance_study.sh` runs the transfer bench at tt, 1.8 V, -40 C and 125 C with ngspice's default reltol, with the committed settings, and with reltol 1e-5 and 20 ns steps as the reference. Its run of 2026-12-21 was made on the sizing before step 5b, six runs at a time on six cores, and gave:

| temperature | reltol | step | V_o1 at +100 fF (mV) | gain (mV/fF) | nonlinearity (% FS) | run time (s) |
| --- | --- | --- | --- | --- | --- | --- |
| -40 C | 1e-3 | 250 ns | -99.535 | 1.9907 | 0.0054 | 38 |
| -40 C | 1e-4 (committed) | 250 ns | -99.462 | 1.9892 | 0.0027 | 69 |
| -40 C | 1e-5 | 20 ns | -99.506 | 1.9901 | 0.0069 | 147 |
| 125 C | 1e-3 | 250 ns | -99.654 | 1.9930 | 0.0107 | 43 |
| 125 C | 1e-4 (committed) | 250 ns | -99.686 | 1.9938 | 0.0056 | 58 |
| 125 C | 1e-5 | 20 ns | -99.681 | 1.9937 | 0.0093 | 156 |

The committed settings lie 44 uV and 5 uV from the reference at full scale and within 0.005 % FS of its nonlinearity, so on that sizing the bench resolves nonlinearity to about 0.005 % FS. Against the 0.1 % FS row that is a fiftieth. Reltol 1e-3 is as close to the reference here at two thirds of the time. An earlier run at reltol 1e-3, whose deck was not kept, read V_o1 at full scale 0.65 mV off and a false 0.13 % nonlinearity. This study does not reproduce it, so reltol 1e-3 was then a candidate for the faster offset bench of step 5c.

Its run of 2026-12-21 on the resized stage (the netlists of commit 063e6cd, six runs at a time on six cores while CI ran on two others) gave:

| temperature | reltol | step | V_o1 at +100 fF (mV) | gain (mV/fF) | nonlinearity (% FS) | run time (s) |
| --- | --- | --- | --- | --- | --- | --- |
| -40 C | 1e-3 | 250 ns | -99.414 | 1.9882 | 0.0054 | 47 |
| -40 C | 1e-4 (committed) | 250 ns | -99.321 | 1.9864 | 0.0021 | 82 |
| -40 C | 1e-5 | 20 ns | -99.325 | 1.9865 | 0.0008 | 219 |
| 125 C | 1e-3 | 250 ns | -99.444 | 1.9890 | 0.0139 | 42 |
| 125 C | 1e-4 (committed) | 250 ns | -99.289 | 1.9859 | 0.0091 | 76 |
| 125 C | 1e-5 | 20 ns | -99.296 | 1.9860 | 0.0073 | 215 |

The committed settings lie within 7 uV of the reference at full scale and within 0.002 % FS of its nonlinearity. The reference itself reads 0.0073 % FS at 125 C, so the larger nonlinearity of the resized stage at 125 C is no artefact of the tolerance. Reltol 1e-3 lies 89 and 148 uV off at full scale here and nearly doubles the nonlinearity at 125 C, so it is a weaker candidate for step 5c than the first run made it look.

The transfer bench runs seven points from -100 to +100 fF of C_S1 - C_S2 and prints `gain_mv_per_ff` (minus the slope of the least-squares line, so the correct sense reads +2), `nonlinearity_pct` (the largest deviation from that line over 100 mV, in per cent), `drift_pct` and `vo1_plus_full_scale_mv` (V_o1 at +100 fF). The supply bench runs dC = 0 and full scale and prints the larger average vdd current as `current_ua`, with its own `drift_pct`.

`tests/transient_decks.rs` runs both decks in ngspice on a behavioural stand-in of the cell with a known answer: an exact line, a bow just inside and just past 0.1 %, unequal deviations at either end, the drift and the supply current in both orders, a misnamed summing node on the `.ic` line alone and on the `.ic` line and the readback, a first-period common mode 45 and 55 mV off, a missing bias line, and runs cut short before, at and inside the averaging windows. Each void case must print no figures.

## Results on the schematic

The `signoff run` of `.ci/run` on a clean clone of commit 687806c (2026-12-21, two cores) gives the figures below on the schematic, without mismatch.

| corner | gain (mV/fF) | nonlinearity (% FS) | V_o1 at +100 fF (mV) | transfer drift (% FS) | supply (uA) | supply drift (% FS) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 1.987 | 0.0018 | -99.33 | -0.0011 | 31.94 | +0.0002 |
| tt_hot | 1.986 | 0.0096 | -99.29 | +0.0002 | 46.35 | -0.0001 |
| ss_cold | 1.762 | 0.0017 | -88.11 | -0.0016 | 27.15 | +0.0016 |
| ss_hot | 1.761 | 0.0069 | -88.04 | -0.0010 | 39.99 | +0.0010 |
| ff_cold | 2.258 | 0.0018 | -112.90 | +0.0035 | 38.65 | -0.0035 |
| ff_hot | 2.257 | 0.0133 | -112.85 | +0.0017 | 55.77 | -0.0017 |

The gain, linearity and supply rows (1.6 to 2.4 mV/fF, 0.1 % FS, 80 uA) are met at every corner. Before step 5c, with `meas avg`, the `signoff run` at commit 063e6cd read the gain within 0.001 mV/fF and the supply within 0.06 uA of these, 0.0015 to 0.0136 % FS of nonlinearity, and drifts of +0.0044 to +0.0104 % FS, which were mostly the error of `meas avg`. In that run the drifts came in steps of 0.000064 % FS, because a measure keeps about seven figures. Since the stop review each window is integrated about its first value. A `signoff sim` of the transfer, supply and start-up benches on 2026-12-21 after that change (the schematic, six corners) reads the same gain, linearity and supply to the last printed digit, transfer drifts of -0.0017 to +0.0035 % FS and start-up drifts of -0.00004 to +0.00022 % FS, no longer in steps. The gain follows the MIM corner, which moves C_FB by +12.8 % at ss and -12.1 % at ff, so 2/1.128 = 1.77 and 2/0.879 = 2.28 mV/fF are expected. The first period's output common mode lies 0.3 to 14.1 mV below V_AGND. At -40 C the nonlinearity lies within the 0.005 % FS that the bench resolved in the tolerance study of the sizing before step 5b. At 125 C it is 0.0069 to 0.0133 % FS, at most a seventh of the row, and the tolerance study on the resized stage reads 0.0073 % FS at tt and 125 C with reltol 1e-5 and 20 ns steps, so it is the circuit's. The rows stay in `signoff/pending` until they are judged after extraction (step 7).

The schematic is symmetric, so the drift at -100 fF and at +100 fF is equal and opposite. The transfer bench keeps the first of its points with the largest drift, the -100 fF end, and the supply bench, which runs 0 and +100 fF, prints the other end. The two drift columns therefore carry one figure with both signs.

The sizing before step 5b, in the `signoff run` of 2026-12-21 before the resize, gave 1.762 to 2.265 mV/fF, at most 0.0056 % FS of nonlinearity, -0.0054 to +0.0054 % FS of drift and 26.7 to 55.5 uA.

The summing nodes' common mode is held only by charge. The switches inject charge into it and the cleared C_FB halves pull it back toward V_AGND, so from the `.ic` at V_AGND it settles below V_AGND. On the sizing before step 5b it settled with a time constant of about 12 periods to 13.6 mV below V_AGND at ss_cold and 17.2 mV below at tt_hot, in a copy of the supply bench's balanced point run for 200 periods on 2026-12-21, outside CI, whose deck is not kept. V_o1 moved by a few uV only while it settled. Since step 5b the sizing's headroom check of the input pair takes the summing nodes 20 mV below V_AGND, and `scripts/summing_node_cm.sh` makes the 200-period run at the six corners.

Its run of 2026-12-21 on the resized stage (the netlists of commit 063e6cd, run at commit 75d9520, six runs at a time on six cores while CI ran on two others) gives the averages over the 200th period:

| corner | summing nodes from V_AGND (mV) | change over the last period (uV) | outputs from V_AGND (mV) |
| --- | --- | --- | --- |
| tt_cold | -3.07 | +0.9 | -2.16 |
| tt_hot | -0.19 | +0.6 | +1.49 |
| ss_cold | -3.10 | -1.3 | -2.36 |
| ss_hot | -0.48 | -3.7 | +0.93 |
| ff_cold | -2.82 | +5.9 | -1.66 |
| ff_hot | +0.05 | +1.3 | +2.11 |

The summing nodes settle within 3.1 mV of V_AGND at every corner, inside the 20 mV that the headroom check takes. At a change of at most 6 uV per period and the time constant of about 12 periods seen before the resize, less than 0.1 mV of the settling is left after 200 periods. Why the shift is smaller than the 13.6 and 17.2 mV of the sizing before step 5b has not been studied.

## Offset bench

`benches/offset.sp` measures V_o1 at C_S1 = C_S2 and prints `offset_mv` and `drift_pct`. signoff runs it for the `offset` row, 30 fixed-seed mismatch samples at each of the six corners (180 runs, judged on mean -/+ 3 sigma), for the `offset_systematic` row once per corner without mismatch, and for the project row `offset_drift`, which holds the drift of every sample at 0.05 % FS.

The offset row holds for V_o1 averaged over whole clock periods, as a continuous-time next stage sees it, and the bench reads it that way. Under mismatch V_o1 also steps between the two phases by the chopped op-amp offset. Read at the end of one phase alone, as a stage that samples once per period would take it, V_o1 fails the 5 mV row at every corner. This was found in schematic runs outside CI with the kit's mismatch (30 fixed-seed samples at each of the six corners), whose decks are not kept, and the bench does not measure such a reading.

Under mismatch each sample balances somewhere else. Its CMFB node settles away from `bias_p`, its output common mode up to about 30 mV from V_AGND, and its summing nodes' common mode up to about 25 mV. A start at the other benches' state therefore carries a common-mode error into the first period, which voided 2 of 180 samples against the 50 mV first-period rule in our first full run (design review 31). The bench therefore runs in two parts in one ngspice run, and the sample's mismatch holds across both:

- A settling run of 10 periods starts from the state of equation (7) at dC = 0, with the CMFB node at `bias_p` and both first-stage outputs of the op-amp (`xfe.xop.first_a`, `first_b`) at their mean in the `op` that opens the run. Its `.ic` is read back at t = 0 like every other. It runs at reltol 1e-3, because its only job is to reach the balance.
- Its end state, one phase point after whole periods, starts the measured run through the same `.ic` line: both outputs, both summing nodes, the CMFB node and the two first-stage outputs.
- The measured run of 6 periods follows the transient rules of the other benches at reltol 1e-4. Its `.ic` is read back, its first period's output common mode must lie within 50 mV of V_AGND, and V_o1 is averaged over its periods 5 and 6, with their difference as the drift. So 14 periods pass between the start at equation (7) and the average.

The first-stage outputs are in the `.ic` because the Miller capacitors hold state. With both outputs and both summing nodes held, the operating point of a sample with an offset drives the first-stage outputs to a rail, and the first period of V_o1 then lay 0.2 to 0.4 V off in our first trials. Those trials, which carried only the five nets of the plan, still drifted by up to 1.4 % FS after 8 periods, and two of their samples settled 0.34 and 2.45 mV from where a run of 200 periods from a gentle start settles. With the first-stage outputs started and carried (4 settling and 8 measured periods, without the compatibility mode that signoff sets), V_o1 of six tt_hot samples lay within 3 uV of the same run carried on for 200 periods.

The output common mode under mismatch settles at about 0.76 of its error a period, pulled along by the summing nodes. The offset follows it by about 17 uV per mV on the ff_cold sample that we traced. The settling run's 10 periods are set by that, and the loose tolerance halves their cost. On that sample 12 periods at reltol 1e-3 took 5.3 s against 8.5 s at 1e-4, left V_o1 0.17 mV off, which the measured run removes, and left the common mode within 0.05 mV.

`tests/offset_deck.rs` runs the deck on the behavioural stand-in: offsets of both signs, a drift of both signs, a square wave of 10 mV at the clock rate that must average out to 5 uV, a CMFB balance 30 mV off `bias_p` with 3 V of output common mode per volt (which voids the supply deck's start and must pass here), a settled common mode 45 mV off (passes) and 55 mV off (voids), a summing node's `.ic` misnamed or moved to another net (the settling run voids), a missing bias line, and runs cut inside the last period of either part.

The `signoff run` of `.ci/run` on a clean clone of commit 687806c (2026-12-21, two cores) gives the figures below. A `signoff sim` of the bench on the same decks and netlists, seven runs at a time on eight cores, gave every figure of the table to the last digit.

| corner | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) | least and greatest sample (mV) | drift (% FS) | first-period common mode (mV) | without mismatch (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | -0.256 | 0.734 | -2.459 | +1.948 | -2.373, +0.814 | -0.0038 to +0.0091 | -27.9 to +22.3 | +1.4e-8 |
| tt_hot | -0.193 | 0.533 | -1.792 | +1.406 | -1.245, +0.817 | -0.0040 to +0.0036 | -28.3 to +27.4 | -9.4e-10 |
| ss_cold | -0.286 | 0.804 | -2.699 | +2.127 | -2.720, +0.847 | -0.0040 to +0.0025 | -25.8 to +20.7 | -1.0e-8 |
| ss_hot | -0.191 | 0.507 | -1.713 | +1.331 | -1.202, +0.756 | -0.0016 to +0.0027 | -27.3 to +25.7 | -1.2e-9 |
| ff_cold | -0.255 | 0.726 | -2.432 | +1.922 | -2.242, +0.824 | -0.0078 to +0.0061 | -30.1 to +24.3 | -2.5e-8 |
| ff_hot | -0.203 | 0.585 | -1.959 | +1.553 | -1.333, +0.950 | -0.0079 to +0.0052 | -29.7 to +29.5 | -2.9e-9 |

The offset row holds at every corner, widest at ss_cold (-2.70 to +2.13 mV against +/- 5 mV), and no sample voids. One sample (tt_cold, sample 23) reached its opening `op` only through ngspice's transient fallback, which signoff notes. That `op` gives only the start of the settling run, and the sample's figures lie inside the spread of the others. The worst first-period common mode lies 20 mV inside the rule, and every drift lies inside a fifth of its row. Referred to the op-amp's input by the plate steering's 41.4, a sigma of 0.80 mV is 19 uV. The mean of about -0.2 mV at every corner, with the same seeds at every corner, comes from the seeds and not from the circuit, whose offset without mismatch is 1e-8 mV. The least sample at ss_cold lies beyond mean - 3 sigma, so the spread has a tail.

The six rows stay in `signoff/pending` until they are judged after extraction (step 7).

## Start-up bench

`benches/startup.sp` follows none of the `.ic` rules (design review 21). Every source starts at 0 V, there is no `.ic` and no `uic`, and the run voids when any net of the bench or of the front end, listed from the typed schematics (99 nets), reads more than 10 mV at t = 0, or when one of them does not exist.

- vdd, V_R and V_AGND ramp together from 0 V to their levels over 1 ms. The run voids if either reference ever lies more than 0.3 V above vdd.
- The phases keep the timing of the other benches from t = 0, and their level follows vdd. `rst` is held at vdd until 4 periods after t_valid, the first period boundary 100 us after the ramp, then released. The run voids when `bias_n`, `bias_p`, `cascode_n` or `cascode_p` at t_valid lies more than 5 mV from its value at the end of the run. The bias cell alone passes 0.3 V on `bias_n` 0.25 to 0.42 ms into the ramp (`doc/opamp.md`), so 100 us leaves only its settling after the ramp.
- 50 periods follow the release, 125 periods in all, at C_S1 - C_S2 = +100 fF. The bench prints `cm_error_mv`, the output common mode less V_AGND over the last period (the project's `startup` row, +/- 50 mV), `vo1_mv`, V_o1 over the last two periods (the project's `startup_output` row, -120 to -80 mV, the window that the gain row allows at full scale, so that a loop latched differentially fails), `drift_pct` (the `startup_drift` row, 0.05 % FS), and the current from each reference into its pin during the ramp, its average and its peak with sign.
- The run takes reltol 1e-4 with a step ceiling of 5 us, because the clock edges set the steps. In runs at tt_hot and ss_cold on 2026-12-21 (before the window means became integrals) this moved `cm_error_mv` and `vo1_mv` by at most 0.010 mV from the 250 ns ceiling of the other benches and by at most 0.016 mV from reltol 1e-5 with 100 ns steps. Reltol 1e-3 moved `vo1_mv` by 0.15 mV.

`tests/startup_deck.rs` runs the deck on a behavioural stand-in: its figures read back, reference pulses of either sign largest in either order (and a larger one after the ramp left out), an inner and a top-level net at 9 and 11 mV at t = 0, a missing net and a missing bias line, each bias line moving 4 and 6 mV after t_valid, a reference edited to 0.29 and 0.31 V above vdd, and runs cut short.

The `signoff run` of `.ci/run` on a clean clone of commit 687806c (2026-12-21) gives:

| corner | `cm_error_mv` | `vo1_mv` | `drift_pct` | V_R peak (uA) | V_R average (uA) | V_AGND peak (uA) | V_AGND average (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | -2.13 | -99.32 | +0.00006 | +55.5 | +0.113 | -60.5 | +1.371 |
| tt_hot | +1.51 | -99.29 | 0 | +64.0 | +0.162 | -90.9 | +2.789 |
| ss_cold | -2.35 | -88.11 | +0.00026 | +46.8 | +0.107 | -50.4 | +0.811 |
| ss_hot | +0.93 | -88.04 | 0 | +53.8 | +0.157 | -78.4 | +2.708 |
| ff_cold | -1.64 | -112.89 | 0 | +66.7 | +0.120 | -70.9 | +1.849 |
| ff_hot | +2.15 | -112.85 | -0.00006 | +74.9 | +0.166 | -101.2 | +3.181 |

The front end starts at every corner. The output common mode settles within 2.4 mV of V_AGND, and V_o1 agrees with the transfer bench's full-scale reading at each corner to 0.02 mV, so no corner latches. The reference pins draw only switching spikes during the ramp, up to 75 uA from V_R and -101 uA from V_AGND, and on average 0.17 uA and 3.2 uA. No pin is driven above vdd, because the references ramp with vdd. The peaks depend on the time step, and at tt_hot reltol 1e-5 with 100 ns steps read +64.2 and -90.4 uA.

### Start-up at the crossings

`scripts/startup_crossings.sh` runs the start-up bench once at each of the six crossings of the specification's ranges (the `CROSSINGS` of `src/sizing/corners.rs`), outside CI. Each deck holds the kit's models for the crossing, its temperature and supply, the three committed netlists and `benches/startup.sp` without its title line. Every deck runs in one single-threaded ngspice process in its own folder, in the compatibility mode of signoff, two at a time. The script prints the bench's seven figures for each crossing and exits 1 when a run voids, prints no figure, reads `cm_error_mv` outside the start-up row's +/-50 mV or reads `vo1_mv` outside -120 to -80 mV, the gain row's window at full scale. No row of the specification limits the reference currents, so they are printed and not judged.

We ran it on 2026-12-21 at commit 6305379. The working tree held uncommitted bench work, and `benches/startup.sp` was not yet committed. That bench and the three netlists are byte for byte those of commit 687806c. On a shared 8-core machine each run took 63 to 82 s and the script 3 min 42 s. Every crossing passed.

| crossing | process, temperature, supply, passives | common mode from V_AGND (mV) | V_o1 at +100 fF (mV) | drift (% FS) | V_R peak (uA) | V_R average (uA) | V_AGND peak (uA) | V_AGND average (uA) | run time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold_1v98 | ss, -40 C, 1.98 V, high | -2.32 | -88.04 | -0.00013 | 43.1 | 0.100 | -49.4 | 0.33 | 76 |
| ff_hot_1v62 | ff, 125 C, 1.62 V, low | +1.10 | -112.93 | +0.00006 | 76.4 | 0.174 | -98.8 | 4.02 | 82 |
| ss_cold_low_rc | ss, -40 C, 1.62 V, low | -1.57 | -112.72 | +0.00051 | 45.5 | 0.106 | -48.0 | 0.94 | 63 |
| ss_hot_low_rc | ss, 125 C, 1.62 V, low | +0.77 | -112.69 | +0.00013 | 52.1 | 0.156 | -73.8 | 3.99 | 63 |
| ff_cold_high_rc | ff, -40 C, 1.98 V, high | -2.06 | -88.19 | +0.00006 | 70.0 | 0.120 | -74.4 | 1.23 | 78 |
| ff_hot_high_rc | ff, 125 C, 1.98 V, high | +2.25 | -88.17 | +0.00064 | 77.9 | 0.167 | -102.8 | 1.70 | 77 |

The reference currents are those of the 1 ms ramp. A peak is the largest current in magnitude with its sign, and a negative one is current that the reference sinks.

The front end starts cleanly at every crossing, with the output common mode within 2.3 mV of V_AGND and V_o1 inside the gain window, so no crossing latches. V_o1 follows the MIM corner alone (-88.0 to -88.2 mV with high passives, -112.7 to -112.9 mV with low), as at the six corners. The largest reference transients are at ff_hot_high_rc, 77.9 uA from V_R and -102.8 uA on V_AGND.

As a check, a copy of the script with its crossing list cut to tt_hot (tt, 125 C, 1.8 V, typical) and its project folder written out was run alone just after, in 77 s. It read 1.51137 mV of common mode, -99.2932 mV of V_o1, 0 % FS of drift, 63.95 and 0.1616 uA on V_R and -90.90 and 2.789 uA on V_AGND. Signoff's tt_hot run of the same day, on an earlier deck of the bench with one more source, read 1.51148 mV, -99.2928 mV, 0.00016 % FS, 63.95, 0.1616, -90.90 and 2.789 uA. Its deck also includes the kit's bjt and diode models, which the cells do not use.

## Checks of the figures

The offset row's statistic was recomputed from the 30 per-sample `offset_mv` lines of each corner's run logs of the `signoff sim` above with Python's `statistics` module, mean -/+ 3 times the sample standard deviation. At ss_cold it gives -0.286 -/+ 3 x 0.804 = -2.699 and +2.127 mV, equal to signoff's `spec/values.csv` in every printed digit, and so do the other five corners. The standard deviation of the population would give -2.658 and +2.087 mV, so the check tells the two apart. The per-sample figure itself is checked against the charge model by the chopper runs of the characterisation below: the frozen chopper with 1 mV behind it reads -41.58 mV against -41.40 mV (+0.44 %), which would catch a sign or a factor of 2.

`brusize charge-check`, run by `make test` after `signoff run`, compares the transfer bench at tt_hot with the charge model of `src/charge.rs` run with the sized capacitors (C_f 1000.39 fF, C_FB 1000.46 fF, C_c 100.11 fF). On the run above the bench reads 1.9859 mV/fF against 1.9991 mV/fF (-0.66 %), V_o1 at +100 fF is -99.29 mV against -99.96 mV, the largest difference is 0.67 mV at either end, and the model's nonlinearity is below 0.0001 %. On the sizing before step 5b the bench read 1.9938 mV/fF (-0.27 %). The check fails when the gains differ by more than 3 %, when any point lies more than 3 mV from the model, or when V_o1 at +100 fF is not negative in both. It runs at tt only, because the model takes the capacitors at their typical values.

## C_FB fault

`tests/faults/cfb_half.patch` sizes each C_FB half at a quarter of C_FB, so the netlist carries C_FB at half size. Its entry rebuilds the netlists and benches and expects the gain row to fail. On the schematic of the sizing before step 5b the gain read 3.517 to 4.551 mV/fF at the six corners. The integrator's pole moves from 0.5 to 2/3 a period, and the drift reached 0.10 % at ff_hot, which lies past the drift row's 0.05 % too but voids nothing. The `signoff run` of 2026-12-21 on that sizing reported the fault caught by the gain row. On the resized stage, in the `signoff run` of 2026-12-21 at commit 11a858a, the patched schematic reads 3.516 to 4.544 mV/fF and the gain row catches it, with a drift of up to 0.098 % FS at ff_hot. An earlier run at commit 063e6cd could not judge it, because the project then exceeded the 3 GB that signoff copies whole for a fault and the copy lacked the gm/ID tables (`doc/ci_budget.md`).

## Chopper fault

The plan asked for a fault that opens one chopper state's clock net ahead of its local driver, so that the state never conducts and the symmetry breaks, caught by `offset_systematic` at 6 runs instead of the 180 of the Monte Carlo (design review 11 and 24). On the schematic without mismatch such a cut leaves both halves of the op-amp alike, and V_o1 stays at zero. The offset bench at tt_hot on 2026-12-21, on copies of the netlists of commit 6305379, read:

| cut | V_o1 (mV) |
| --- | --- |
| none | 2.3e-8 |
| `phi1d` into the op-amp tied low, so the latch stays in state 2 and every chopper is frozen | -2.5e-8 |
| input of XIS1 tied low, so neither state-1 input switch (XCI1, XCI2) ever conducts | 6.5e-5 |
| gate of XCI1 alone held at vdd, so its twin XCI2 still conducts in state 1 | 230.4 |

A frozen chopper multiplies the op-amp's own offset by about 41, so under mismatch the first two cuts fail the `offset` row, but only through its 180 runs. Only a cut that reaches one switch of a pair breaks the symmetry without mismatch. `tests/faults/chopper_open_offset.patch` therefore opens the state-1 branch from the inverter XIS1 to XCI1 and holds the cut gate at vdd. In chopper state 1 `gate_a` then floats while `gate_b` follows `inn`. The entry rebuilds the netlists and benches and names `spec:offset_systematic`. `signoff sim` of the offset bench without mismatch on the patched op-amp (2026-12-21, decks of commit 687806c) read 229.1, 230.4, 190.9, 178.6, 284.0 and 295.9 mV at tt_cold, tt_hot, ss_cold, ss_hot, ff_cold and ff_hot, with drifts of -2.5 to -7.1 % FS, so the row fails with a number at every corner. The layout half of the fault, a cut in the drawn clock net that LVS must find, comes with the front end's layout in step 7.

## Characterisation

`scripts/offset_characterisation.sh` runs the offset bench with one disturbance at a time, in copies of `netlists/opamp.spice`, `netlists/frontend.spice` and `benches/offset.sp` made in its work folder, without mismatch. The committed cells are not changed. The second argument names the corner (tt_hot unless given), and further arguments pick cases. The script prints `offset_mv` and `drift_pct` of each run and fails when a run voids or prints no offset, or when an edit finds nothing to change.

The charge model multiplies an unchopped offset at the op-amp's input by (4 (C_S0 + C_W) + C_FB) / C_FB, which is 41.4 with the typical capacitors of `specs/frontend.toml` (the formula of `unchopped_offset_is_multiplied_and_chopped_offset_cancels`). The script compares the chopper runs (b) and (c) below with it and fails when either lies more than 5 % off. At a corner with high or low passives it makes no comparison and fails, because the MIM corner moves C_FB. Note that the model's `sum_p` is the netlist's `sum_n` (the summing node whose C_f returns to `outp`), so an offset that lifts `sum_p` above `sum_n` gives a negative V_o1.

The runs below were made on 2026-12-21 at commit 687806c, all cases at tt_hot and the chopper and wiring cases at ss_cold and ff_hot. Each run took 8 to 13 s on one core, three at a time on a shared 8-core machine. No run voided, and every drift lies within 0.0023 % FS. A first pass of the same day on the offset bench before its final form (4 settling and 8 measured periods, `meas avg`) read every figure within 0.05 mV of these.

The probe runs quoted below are copies of the script's tt_hot decks with measures added, and the DC figures come from the operating point of `benches/loop.sp` at tt_hot (chopper state 1) with the script's op-amp copies. The corner values of the MIM capacitors come from an ngspice AC run of single capacitors. All were made on 2026-12-21 outside the script, and their decks are not kept.

### Reference

| run | corner | V_o1 (mV) | expected (mV) |
| --- | --- | --- | --- |
| reference | tt_hot | -0.000 | 0 |

The symmetric schematic reads -9.4e-10 mV, so every other figure is the disturbance's own.

### Source mismatch

XM8A1 and XM8A2, which feed `sink_a`, are drawn at 1.01 times their width. To bypass the lower demodulator, the gates of XCL1 and XCL2 are tied to `vdd` and those of XCL3 and XCL4 to `vss`, so `sink_a` stays on `cascode_source_na` and `sink_b` on `cascode_source_nb`. The input chopper and the upper demodulator keep running.

| run | edit | V_o1 at tt_hot (mV) | expected (mV) |
| --- | --- | --- | --- |
| `source_mismatch_bypassed` | both devices, lower demodulator bypassed | +10.953 | about 11.6 |
| `source_mismatch_bypassed_half` | XM8A1 only, lower demodulator bypassed | +5.491 | about 5.8 |
| `source_mismatch_chopped` | both devices, every chopper running | -0.005 | a small fraction of 11.6 |

With both demodulators the sink mismatch leaves 0.05 % of the bypassed figure. The bypassed runs read 5.6 % and 5.3 % below the figures of design review 23. In the DC operating point the two edits move the op-amp's input difference by -281.1 and -140.9 uV, which at the 41.58 of the frozen runs below gives 11.69 and 5.86 mV. The shortfall therefore lies in the multiplier with the input chopper running, 38.96 here, for which the chopper case gives a likely cause.

### Cascode mismatch

A 5 mV source holds the gate of XM4A above `cascode_p`, which weakens it as a threshold 5 mV further from zero would. Every chopper runs, and a second run freezes them all in state 1.

| run | V_o1 at tt_hot (mV) | expected (mV) |
| --- | --- | --- |
| `cascode_mismatch` | +1.641 | 1.353 |
| `cascode_mismatch_frozen` | +1.375 | none |

The expected figure is the sizing's M4 term at tt_hot in `build/predictions.json` (written by `make views` on 2026-12-21 with the sizing code of commit 6305379), 0.00761 mV at the input for a threshold sigma of 1.164 mV. Scaled to 5 mV that is 0.0327 mV, or 1.353 mV at 41.4 times. The sizing gives a sigma without sign.

The run reads 21 % above the sizing's figure. The DC operating point moves the input by -33.05 uV, within 1 % of the sizing, and the frozen run gives 41.58 times that. The running choppers raise it to 49.6 times. The gate-capacitance effect of the chopper case predicts a fall to 1.29 mV instead, and the cause of the excess has not been found. The sizing's 0.02 mV limit takes 41.4 times, so at this ratio the cascode term reaches the output about a fifth larger than budgeted.

### Chopper

Each 1 mV source has its positive end toward the summing node. Runs (a) and (b) place it between the input chopper's `gate_a` and the gate of XM1A, and runs (c) and (d) between `sum_p` and the op-amp's `inp`. Frozen means every chopper held in state 1, as `scripts/chopper_drive.sh` does it. Acting unchopped, each source holds `sum_p` 1 mV above `sum_n`, so V_o1 goes negative.

| run | source | choppers | tt_hot (mV) | ss_cold (mV) | ff_hot (mV) |
| --- | --- | --- | --- | --- | --- |
| `chopper_gate` (a) | gate of XM1A | running | +0.023 | +0.015 | +0.024 |
| `chopper_gate_frozen` (b) | gate of XM1A | frozen | -41.583 | -36.897 | -47.151 |
| `chopper_pin` (c) | input pin | running | -33.746 | -30.178 | -38.076 |
| `chopper_pin_frozen` (d) | input pin | frozen | -41.585 | -36.898 | -47.155 |
| charge model | | | -41.400 | -36.785 | -46.923 |

Run (a) is expected at about 0 and the others at the model's row. At ss_cold and ff_hot the model row takes the corner's C_FB (1128.95 and 879.74 fF), a hand figure that the script does not compare.

At tt_hot the script passes run (b) at +0.44 % and fails run (c) at -18.49 %. The frozen runs lie within 0.5 % of the model at all three corners, and the running chopper takes the source behind it to at most 0.06 % of its frozen figure. A source at the pin gives the model's figure only with the chopper frozen. With it running, the pin source reads 17.96 to 18.85 % below the model at the three corners.

The probe runs show where the chopper enters. The plates join the summing nodes at `phi1` or `phi2` still carrying the other node's charge. Thus 2 ns before the `phi1d` or `phi2d` edge, the op-amp's inputs stand 1.49 mV apart, opposite in sign to the 0.99 mV that the summing nodes keep at the end of each phase, whether the chopper runs or not. At that edge the running chopper connects each pair gate to the other input and carries its charge across. A differential gate capacitance of 0.65 pF would account for the whole shortfall. For an offset behind the demodulators the inputs stand at -0.5 times the settled difference at the edge (measured in the cascode run), where the same 0.65 pF predicts 38.97 times the DC input term against the 38.96 of the sink runs. No run that changes the gate capacitance has been made to test this. The charge model's ideal op-amp has no input capacitance and cannot show it.

### Wiring

The bench copy carries 11 pF on `sense_b` (`CW_sense_b`) against 10 pF on `sense_a`. For run (b) the front-end copy has no C_c. XCCP and XCCN are removed, and their drive switches stay and drive only their own drains.

| run | C_c | tt_hot (mV) | ss_cold (mV) | ff_hot (mV) | charge model (mV) |
| --- | --- | --- | --- | --- | --- |
| `wiring` (a) | as built | -0.304 | +0.774 | -1.691 | 0.0000 |
| `wiring_no_cc` (b) | removed | -8.505 | -7.435 | -9.890 | -8.44 |

Without C_c the run lies 0.8 % beyond the model at tt_hot. At the other corners V_o1 follows C_FB, for which -8.44 mV scales to -7.48 and -9.59 mV.

With C_c the tt_hot run reads -0.30 mV where the model gives 0. In the probe runs the summing nodes' common mode at the end of phase 2 lies 195 uV below its level at the end of phase 1, against 4.27 mV without C_c. The SC CMFB's refresh steps the output common mode by 1.96 mV between the ends of the phases, and by the capacitor ratio C_f with the C_FB half carries about 0.23 mV of that onto the summing nodes. The model holds the outputs at 2 V_AGND and cannot show it. Scaled from run (b), 195 uV gives -0.39 mV, of the sign and size found.

At ss_cold and ff_hot C_c is a MIM capacitor against the bench's ideal 100 fF sensor. It measures 114.64 and 86.72 fF there, so it over- or under-compensates the mass step, by +1.09 and -1.31 mV when scaled from run (b) of the same corner. The remainder, -0.31 and -0.38 mV, is the tt_hot figure again. With a sensor that does not follow the MIM corner, 1 pF of wiring mismatch costs 1.7 mV at ff_hot.

### Misses

- `chopper_pin` reads 17.96 to 18.85 % below the charge model with the chopper running, so the script fails at tt_hot (design review 34).
- The cascode run reads 21 % above the sizing's term times 41.4, and the part above the gate-capacitance estimate is not explained.
- The bypassed sink runs read 5.6 % and 5.3 % below the review's 11.6 and 5.8 mV.
- With C_c as built the wiring case reads -0.30, +0.77 and -1.69 mV at tt_hot, ss_cold and ff_hot against the model's 0.0000 mV.
- The script makes no comparison at a corner with high or low passives and fails there, so its runs at ss_cold and ff_hot exit 1.
