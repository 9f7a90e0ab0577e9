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

## Results on the schematic

`brusize noise` on the loop bench of `signoff run signoff/frontend.toml`, both run on 2026-12-20 at the revision that closed step 4, gives the following. Figures are aF rms in 100 Hz, and the dynamic range is for a 100 fF peak sine. `brusize noise` on the `signoff run` of 2026-12-21, after step 5a gave the input chopper its break-before-make drive, prints the same table to the digit.

| corner | density at fs (nV/rtHz) | floor (nV/rtHz) | f_cl (kHz) | plates | C_FB halves | C_c | op-amp floor | op-amp excess | op-amp output | total | DR (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 124.4 | 45.6 | 582 | 40.3 | 6.3 | 2.0 | 71.4 | 85.8 | 9.1 | 119.2 | 55.5 |
| tt_hot | 130.7 | 53.0 | 599 | 52.7 | 8.3 | 2.6 | 84.2 | 87.7 | 9.5 | 133.1 | 54.5 |
| ss_cold | 127.0 | 51.4 | 486 | 40.3 | 6.3 | 2.0 | 73.5 | 83.1 | 9.3 | 118.6 | 55.5 |
| ss_hot | 133.2 | 58.2 | 507 | 52.7 | 8.3 | 2.6 | 85.0 | 85.0 | 9.7 | 131.9 | 54.6 |
| ff_cold | 121.8 | 40.0 | 710 | 40.3 | 6.3 | 2.0 | 69.1 | 88.4 | 8.9 | 119.7 | 55.4 |
| ff_hot | 128.1 | 47.6 | 720 | 52.7 | 8.3 | 2.6 | 82.9 | 90.2 | 9.3 | 134.0 | 54.4 |

The total lies between 118.6 and 134.0 aF against the 150 aF of the `noise` row, and the dynamic range between 54.4 and 55.5 dB against the 60 dB stretch row. The `noise` row itself stays open until the noise bench of step 5 evaluates the model on the front end.

The plan's budget of about 56 aF (62 aF at 125 C) assumed 25 nV/rtHz of white op-amp noise, a 630 kHz noise bandwidth and chopped low-frequency noise below 1 aF. With the same assumptions the model gives 56.6 aF (a unit test). On the schematic the three op-amp terms together come to 111 to 123 aF, 3.4 to 3.8 times the 32.5 aF that the model gives for the plan's op-amp. The floor of the input spectrum is 40 to 58 nV/rtHz, not 25, and the closed loop is 490 to 720 kHz wide. The input pair's 1/f noise at fs and its first odd harmonics (design review 16) adds a term 1.0 to 1.3 times the floor's. The plates' kT/C is 40 to 53 aF, as planned.

## Checks of the model

- Hand calculations in the unit tests of `src/noise/mod.rs`: the plates' term at 27 C with the plan's numbers (45.75 aF), the C_FB halves and C_c (7.19 and 2.28 aF), the sampled op-amp floor (32.47 aF for 25 nV/rtHz and a 630 kHz noise bandwidth), the sampled excess for 100 nV/rtHz at fs alone (45.14 aF at f_cl = fs, 58.55 aF for a wide loop), the output term (1.95 aF), the plan's total (56.6 aF) and 60 dB at 70.7 aF.
- A Monte Carlo of the sampled op-amp terms in the time domain, run outside the repository with numpy on 2026-12-20 (script not committed): a chopped noise source through a one-pole closed loop, sampled at both edges over 128 records of 16384 periods, with white noise, a 1/f^0.9 spectrum and a tone at fs. At f_cl = 600 kHz it agreed with the formula within 1 % in all three cases. At f_cl = 64 kHz the formula without the coth^2 factor was 1.18 to 1.19 times low, and with it the Monte Carlo agreed within 1 %. The model now carries the factor.
- The 2048-period transient-noise run with `trnoise` sources, which must agree with the model within a factor of 1.5, has not been made (step 8).

## Left out

- The capacitors sit at their nominal values at every corner. The MIM corner moves C_FB by about 12 %, which moves only the C_FB and output terms, by at most 6 %.
- The op-amp's input capacitance is taken as zero in the noise gain of the output term, which is below 10 aF at every corner.
- Above 15 fs the density is taken at the floor, although the input-referred density of the loop bench rises past about 2 MHz. A rough integration of the tt_hot spectrum puts the missing part near 5 % of the op-amp's sampled power.
- The excitation switch's kT/C reaches the summing nodes only through C_S1 - C_S2 and is left out.
