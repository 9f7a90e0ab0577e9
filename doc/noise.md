# Noise model

The front end's noise is referred to C_S1 - C_S2 in a 100 Hz band, as in Table II of Zhang and Chan, "A low-power switched-capacitor capacitive transducer with high resolution". Every source is a charge error per clock period in the differential integrator. Because the signal enters the same way, as 2 (V_R - V_AGND)(C_S1 - C_S2) per period, a charge error q per period refers to q / (2 (V_R - V_AGND)) of C_S1 - C_S2, and the integrator's own transfer drops out. A charge error that is white from period to period puts 2B/fs of its per-period variance into a band B, which is sqrt(200/64000) = 0.056 in rms for 100 Hz at 64 kHz.

`src/noise/mod.rs` holds the model and `brusize noise` evaluates it at the six corners of the specification.

## Terms

| term | source | per-period variance of the differential charge |
| --- | --- | --- |
| `plates_ktc` | kT/C frozen on each swapped plate (wiring plus C_S0) as it leaves one summing node, landing in the other integrator | 2 plates x 2 edges x (2 q)^2 with q^2 = kT C_p, so 16 kT C_p |
| `cfb_halves_ktc` | each C_FB/2 freezes kT/C once when its reset opens and once when it leaves the summing node | 2 sides x 2 uses x 2 samples x kT C_FB/2 = 4 kT C_FB |
| `cc_drive_ktc` | the drive side of each C_c freezes kT/C at every edge | 2 sides x 2 edges x kT C_c |
| `opamp_floor` | the op-amp's input noise at the summing nodes, carried off by the plates and the released C_FB half at both sampling edges | see below, with the white floor of the spectrum |
| `opamp_excess` | the same, for the density above the floor at the odd harmonics of fs | see below |
| `opamp_output` | the op-amp's input noise straight to the output through the noise gain | not sampled |

Every kT term is taken at the corner temperature. The plates' term takes the full plate capacitance, which is right when the summing node is a good virtual ground over the switch's noise bandwidth. Where it is not, part of the charge stays in the series combination with the summing node, and the term is then an upper bound.

At each sampling edge the plates and the C_FB half that leave the summing nodes carry (2 C_p + C_FB/2) v_id across, so a period collects c (v_id(t1) + v_id(t2)) with c = 2 C_p + C_FB/2 = 20.7 pF. The chopper reverses the op-amp's own noise between the two edges. The sum then cancels the noise at low frequency and keeps it at the odd harmonics of fs, so the band holds

    P_B = 8 c^2 B coth^2(pi f_cl / 2 fs) sum over odd m of S(m fs) / (1 + (m fs / f_cl)^2)

where S is the op-amp's differential input density from `.noise` and f_cl the closed-loop bandwidth of the state that the plates leave, with a one-pole closed loop. The coth^2 factor accounts for the part of the previous half period that has not settled when the chopper reverses. It is 1.000 at our bandwidths of about 600 kHz and 1.19 at f_cl = fs, the lowest bandwidth that the model accepts. For white noise the sum has the closed form (pi f_cl / 4 fs) coth(pi f_cl / 2 fs), which tends to the noise bandwidth (pi/2) f_cl over 2 fs. The model splits S into the white floor (`opamp_floor`) and the excess over it at each harmonic (`opamp_excess`).

The output term takes the op-amp's noise at the output with the noise gain (C_f + C_FB/2 + C_p + C_c + C_in) / (C_f + C_FB/2), about 7.8, and divides by the DC gain 2 (V_R - V_AGND)/C_FB. Chopping folds the excess at the odd harmonics into the band with a square wave's weights 8/(pi m)^2.

## Inputs

`brusize noise` reads the loop bench's figures from the last `signoff run` (`build/signoff/frontend/spec/loop/CORNER/run.log`): the input density at fs, 3 fs, ..., 15 fs (`input_noise_h1_nv` to `input_noise_h15_nv`), the floor of the spectrum (the least of `input_noise_floor_nv`, taken over 1 kHz to 10 MHz, and the harmonics, which lie on another grid), and the closed-loop bandwidth as the crossover of the differential loop gain with the plates connected, the higher of the two chopper states. The capacitances come from `specs/frontend.toml` at their nominal values (10.1 pF per plate, C_f = C_FB = 1 pF, C_c = 100 fF), and the corner temperature from the locked corners.

The model refuses an input that is missing, garbled, negative, a bandwidth below fs, a band that reaches fs/2, or a harmonic density below the floor, and `brusize noise` fails with it.

## Bench

The noise bench evaluates the model at each corner of signoff on the netlist that signoff simulates, so that the `noise` and `dynamic_range` rows are judged on the schematic now and on the extracted netlist later. It is a command bench of the `frontend` cell, `brusize noise-bench`.

At each corner the command writes `noise.sp` into its run folder, with the corner's header and the cells of `$SIGNOFF_NETLIST` included under the title of `benches/noise.sp`, and runs ngspice on it single-threaded. The deck is the loop bench's set-up (the op-amp cell, the integrator load and the DC equivalent of the CMFB refresh) with only the analyses that the model reads:

- the DC point
- `.noise` from 1 kHz to 10 MHz for the floor, and at fs, 3 fs, ..., 15 fs
- the differential loop gain with the plates connected in both chopper states, for its crossover

The op-amp's figures are read from the ngspice log in the same way as `brusize noise` reads them from the loop bench. C_f, the two C_FB halves and C_c come from the MIM instances of the `frontend` subcircuit in the simulated netlist, valued at the corner's cap corner (`SIGNOFF_CAP`) with the MIM tables in `build/gmid`. They are found by their connections and not by their names, because an extraction renames instances and inner nets.

| net or capacitor | found as |
| --- | --- |
| summing node | an inner net that transistor channels join to both `sense_a` and `sense_b` |
| C_f | the MIMs between the summing node and `outp` (or `outn`) |
| C_c | the other MIMs on the summing node, which must all go to one net |
| C_FB half | the MIMs between a net switched to the summing node and a net switched to the output, grouped by their pair of nets, exactly two per side |

The model takes the mean of the two sides. The plate capacitance (wiring plus C_S0), fs and V_R - V_AGND come from `specs/frontend.toml`, and the temperature from `SIGNOFF_TEMP`. Parasitic capacitors of an extraction (C lines) are not counted.

The command prints every input and term as `name = value`, that is the densities, `floor_nv`, `bandwidth_khz`, `c_plate_pf`, C_f, C_FB and C_c of each side and their means, and each term in aF. It prints `input_noise_af` and `dynamic_range_db` last. A missing variable, a missing or garbled figure or capacitor, an ngspice error or a model input out of range ends it with exit status 1 before either of them is printed.

`make noise` and `make test` run `brusize noise --bench-runs build/signoff/frontend/spec/noise`. It reads the bench's total at tt_hot from `tt_hot/command.log`, where signoff keeps what the command printed, and fails when it lies more than 5 % from the model on the loop bench. A unit test checks the C_FB halves' term at 125 C by hand with the capacitors that the reader returns for a committed netlist (8.29 aF).

## Design study

The first op-amp had a 0.5 um input pair of 3.8 um^2 per device and a closed loop 490 to 720 kHz wide. Its 1/f corner lay near 1 MHz, so the chopper folded as much 1/f noise into the band as the sampled white floor (design review 16), and the noise model gave 118.6 to 134.0 aF. We chose the first stage again against the `noise` row with `scripts/noise_study.sh`. The script sizes each candidate with `brusize size`, writes its netlists and benches, runs the loop, transfer and supply benches at the six corners through `signoff sim`, and evaluates the noise model on the loop bench. The committed sizing is the candidate `chosen`, and each other candidate is a patch of `src/sizing/choices.rs` or `specs/frontend.toml` in `scripts/noise_study/`.

Every candidate of the script shares what the resize needed apart from the noise:

- The folding sources, the second-stage loads and the bias mirror MB3 have one density and one length (gm/ID 10, 4 um). With the loads or MB3 at another length than the sources, trial sizings on a scratch copy on 2026-12-21 predicted the SC CMFB to settle the outputs 30 to 115 mV off V_AGND, because the loads no longer copy the sources' current at `bias_p`.
- The sinks and the drivers run at gm/ID 8 and 4 um. The sinks lie between the choppers, so their 1/f noise folds like the pair's.
- The nfet cascodes run at gm/ID 18 and 2 um, for the headroom of the sinks at ff and 125 C with high passives.
- Each pfet cascode is one finger of about 25 by 2 um, so that its threshold mismatch stays under the 0.02 mV limit of the offset terms behind the choppers (`doc/sizing.md`).
- The drivers carry at least the pair's current. With a narrow loop the least current that meets the phase margin falls to about 1 uA, which slews the outputs slowly. In a trial on a scratch copy on 2026-12-21 (V_AGND 1.05 V, deck not kept) that second stage gave 0.045 % FS of nonlinearity at ff_hot against 0.031 % with the drivers at the pair's current.
- The switch-pole rule holds at the crossings as well as at the corners (design review 17).

| candidate | run | pair per device | pair current (uA) | Miller C (pF) | V_AGND (V) | f_cl at tt_hot (kHz) | op-amp floor / excess at tt_hot (aF) | total (aF) | DR (dB) | worst offset term behind the choppers (uV) | least PM (deg) | gain (mV/fF) | greatest nonlinearity (% FS) | greatest supply (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| first front end, before this step | `signoff run` and `brusize noise` of 2026-12-21 before step 5b | 4 x 1.9 / 0.5 um | 5.5 | 3.53 | 1.05 | 599 | 84.2 / 87.7 | 118.6 to 134.0 | 54.4 to 55.5 | 232 (M4, refused by today's sizing) | 87.7 | 1.762 to 2.265 | 0.0056 | 55.5 |
| `short_pair`: the 0.5 um pair at gm/ID 20, 3 um pfet cascodes, a 5 MHz loop and a 30 nV/rtHz target | study at cc8d591, tables with 5 um fingers | 4 x 1.82 / 0.5 um | 5.5 | 3.39 | 1.10 | 625 | 83.0 / 84.8 | 114.0 to 131.9 | 54.6 to 55.9 | 14.8 | 79.1 | 1.764 to 2.264 | 0.0078 | 55.2 |
| `short_pair` | study at 5d93826 | refused by the sizing: its 1/f density at fs is 100.1 to 114.7 nV/rtHz at the input against a thermal floor of 16.4 to 28.8 nV/rtHz | | | | | | | | | | | | |
| `wide_loop`: the 3 um pair with a 5 MHz loop and a 30 nV/rtHz target | study at 5d93826 | 16 x 3.83 / 3 um | 5.0 | 3.35 | 1.10 | 580 | 61.4 / 16.5 | 63.6 to 83.2 | 58.58 to 60.92 | 19.4 | 88.1 | 1.763 to 2.263 | 0.028 | 47.1 |
| `agnd_1v05`: `chosen` at V_AGND 1.05 V and V_R 1.55 V | study at 5d93826 | 24 x 3.7 / 3 um | 7.0 | 9.64 | 1.05 | 273 | 38.7 / 13.5 | 52.1 to 67.6 | 60.40 to 62.66 | 17.3 | 92.3 | 1.763 to 2.265 | 0.048 | 56.0 |
| `chosen`: the 3 um pair with a 2.5 MHz loop and a 25 nV/rtHz target | study at 5d93826 | 24 x 3.7 / 3 um | 7.0 | 9.64 | 1.10 | 276 | 39.0 / 13.4 | 52.1 to 67.7 | 60.37 to 62.65 | 17.1 | 92.4 | 1.761 to 2.258 | 0.014 | 55.8 |

"Study at 5d93826" is the run of `scripts/noise_study.sh` on 2026-12-21 at commit 5d93826, on the gm/ID tables at five finger widths, six simulations at a time on six cores while CI ran on two others. "Study at cc8d591" is its earlier run of 2026-12-21 at commit cc8d591, which still read every device from tables taken with 5 um fingers and came before the sizing refused a pair whose 1/f density at fs lies above its thermal floor. For `wide_loop`, `agnd_1v05` and `chosen` (the last two then with a pair of 3.53 um fingers and a 9.67 pF Miller capacitor) that run gave the noise within 0.1 aF and the dynamic range within 0.1 dB of the run at 5d93826. The offset term has since risen by 2.2 to 2.3 uV, the least phase margin moved by up to 1.3 degrees and the greatest supply current fell by up to 1.8 uA. Its `short_pair` row is the only bench run of the 0.5 um candidate. Noise and dynamic range are the model on the loop bench at the six corners with nominal capacitors, so they differ from the noise bench at ss and ff (next section) by up to 0.2 aF. The offset term is the sizing's largest over the corners and crossings, which is the pfet cascode at ss, -40 C with low passives for every candidate. The gain, nonlinearity and supply current come from the transfer and supply benches.

We chose `chosen` for these reasons:

- The long pair removes the folded 1/f noise. With the 0.5 um pair the excess at the odd harmonics of fs is as large as the sampled floor (84.8 against 83.0 aF at tt_hot in the study at cc8d591), and with the 3 um pair it falls to 13.4 aF. The sizing's prediction (`first_stage_at_fs_nv_per_rthz` in `build/predictions.json`) puts the committed pair's 1/f density at fs at 12.4 to 15.7 nV/rtHz against 14.0 to 24.2 nV/rtHz of its thermal noise over the six corners, differential and at the input, and `brusize size` now refuses a pair whose 1/f density at fs lies above its thermal floor at any corner or crossing, as it refuses `short_pair`.
- The loop at 2.5 MHz samples half the bandwidth of the 5 MHz loop (276 against 580 kHz at tt_hot), so the sampled floor falls from 61.4 to 39.0 aF. It still settles a small step to 0.01 % in about 9 time constants of 0.65 us at ss_cold, inside the 7.7 us between the edges. The 25 nV/rtHz target raises the pair current from 5.0 to 7.0 uA, and the sizing's current at tt and 27 C stays under its 40 uA budget (38.1 uA in the committed sizing).
- V_AGND at 1.10 V instead of 1.05 V gives the same noise with plate-steering switches of 12.6 um instead of 34.0 um. The larger switches of the 1.05 V candidate triple the nonlinearity at 125 C (0.048 against 0.014 % FS).

Only `chosen` and `agnd_1v05` meet the 60 dB stretch row at every corner. The least margin is about 0.4 dB at 125 C, where the plates' kT/C alone (52.7 aF) gives 62.6 dB, and the op-amp may add only about 47 aF. What limits the op-amp's share is its sampled white floor, 39 aF at 125 C, which falls only with the square root of the closed-loop bandwidth or of the current. A loop of half the width would need about 12 us to settle a step to 0.01 % at ss_cold, more than the 7.7 us between the edges, and the current at tt and 27 C has 1.9 uA left under its 40 uA budget. The folded excess that remains (about 14 aF) comes mostly from the sinks, whose 1/f density at fs is 12.7 to 14.5 nV/rtHz against 7.1 to 11.8 nV/rtHz of their thermal noise in the same prediction. Longer sinks need tables beyond their 4 um.

## Results on the schematic

The noise bench of the `signoff run` of 2026-12-21 at commit 063e6cd gives the following on the schematic. Figures are aF rms in 100 Hz, the dynamic range is for a 100 fF peak sine, and C_FB is the sum of the two halves that the bench reads from the netlist at each corner's cap corner. `brusize noise` on the loop bench of the same run, with nominal capacitors, gives 67.6 aF at tt_hot, the same as the bench to 0.01 %.

| corner | density at fs (nV/rtHz) | floor (nV/rtHz) | f_cl (kHz) | C_FB (fF) | plates | C_FB halves | C_c | op-amp floor | op-amp excess | op-amp output | total | DR (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 33.6 | 28.3 | 280 | 1000 | 40.3 | 6.3 | 2.0 | 30.8 | 11.7 | 2.6 | 52.5 | 62.58 |
| tt_hot | 41.1 | 36.2 | 276 | 1000 | 52.7 | 8.3 | 2.6 | 39.0 | 13.4 | 3.1 | 67.6 | 60.40 |
| ss_cold | 35.9 | 31.3 | 238 | 1129 | 40.3 | 6.7 | 2.1 | 31.4 | 11.9 | 2.8 | 53.0 | 62.50 |
| ss_hot | 43.3 | 39.0 | 239 | 1129 | 52.7 | 8.8 | 2.8 | 39.2 | 14.1 | 3.4 | 67.9 | 60.35 |
| ff_cold | 31.2 | 25.2 | 338 | 880 | 40.3 | 5.9 | 1.9 | 30.0 | 11.7 | 2.3 | 52.0 | 62.67 |
| ff_hot | 38.7 | 33.1 | 328 | 880 | 52.7 | 7.8 | 2.4 | 38.8 | 13.1 | 2.9 | 67.3 | 60.43 |

The total lies between 52.0 and 67.9 aF against the 150 aF of the `noise` row, 55 % below it at the worst corner where step 5b aimed for 30 % (105 aF), and the dynamic range between 60.35 and 62.67 dB against the 60 dB stretch row. Both rows are judged on the schematic only until the front end is laid out (step 7).

The plan's budget of about 56 aF (62 aF at 125 C) assumed 25 nV/rtHz of white op-amp noise, a 630 kHz noise bandwidth and chopped low-frequency noise below 1 aF. With the same assumptions the model gives 56.6 aF (a unit test). The resized op-amp has a floor of 25 to 39 nV/rtHz but a closed loop of only 238 to 338 kHz, and its folded excess is a third of its sampled floor. The first op-amp, with the 0.5 um pair, gave 118.6 to 134.0 aF on the loop bench of the `signoff run` of 2026-12-21 before step 5b (`brusize noise`), with a floor of 40 to 58 nV/rtHz, a 490 to 720 kHz loop and a folded excess 1.0 to 1.3 times its sampled floor.

## Checks of the model

- Hand calculations in the unit tests of `src/noise/mod.rs`: the plates' term at 27 C with the plan's numbers (45.75 aF), the C_FB halves and C_c (7.19 and 2.28 aF), the sampled op-amp floor (32.47 aF for 25 nV/rtHz and a 630 kHz noise bandwidth), the sampled excess for 100 nV/rtHz at fs alone (45.14 aF at f_cl = fs, 58.55 aF for a wide loop), the output term (1.95 aF), the plan's total (56.6 aF) and 60 dB at 70.7 aF.
- A Monte Carlo of the sampled op-amp terms in the time domain, run outside the repository with numpy on 2026-12-20 (script not committed): a chopped noise source through a one-pole closed loop, sampled at both edges over 128 records of 16384 periods, with white noise, a 1/f^0.9 spectrum and a tone at fs. At f_cl = 600 kHz it agreed with the formula within 1 % in all three cases. At f_cl = 64 kHz the formula without the coth^2 factor was 1.18 to 1.19 times low, and with it the Monte Carlo agreed within 1 %. The model now carries the factor.
- The 2048-period transient-noise run with `trnoise` sources, which must agree with the model within a factor of 1.5, has not been made (step 8).

## Left out

- `brusize noise` takes the capacitors at their nominal values at every corner, while the noise bench reads them at each corner's cap corner. The MIM corner moves C_FB by about 12 %, which moves only the C_FB and output terms.
- The op-amp's input capacitance is taken as zero in the noise gain of the output term. The resized pair puts about 1 pF of gate on each summing node, which raises that gain by about a tenth, and the term is 2 to 3.4 aF.
- Above 15 fs the density is taken at the floor, although the input-referred density of the loop bench rises past about 1 MHz, where the second stage's noise comes through the Miller capacitor. A rough integration of the first op-amp's tt_hot spectrum put the missing part near 5 % of the op-amp's sampled power. It has not been estimated again for the resized op-amp, whose 280 kHz loop weights the harmonics above 15 fs less.
- The excitation switch's kT/C reaches the summing nodes only through C_S1 - C_S2 and is left out.
