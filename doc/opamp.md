# Op-amp and bias

The op-amp is the fully differential, chopper-stabilised two-stage amplifier sized in `doc/sizing.md`. `brusize netlist --cell opamp` and `--cell bias` write the schematics from `build/sizing.json` into `netlists/`, and `signoff run` rebuilds and compares them. Both cells hold only kit devices: `nfet_01v8`, `pfet_01v8`, `res_high_po` and `cap_mim_m3_1`.

## Op-amp

- The input chopper is four pfet switches between `inp`/`inn` and the pair's gates. The first stage is a folded cascode with the nfet pair, the pfet folding sources on `bias_p`, the upper demodulating chopper at the pfet cascode sources, the lower one at the nfet cascode sources, and the split sinks as the first stage's own common-mode control.
- The second stage is an nfet driver with a pfet load on each side, compensated by the Miller capacitor in series with the `res_high_po` nulling resistor.
- The chopper state is held by a NOR latch. `phi1d` sets state 1 and `phi2d` sets state 2, so the state changes once per phase after the plates have been connected, and the latch holds it while neither delayed phase is high. While the latch switches, both of its outputs are briefly low. The input chopper takes them through two inverters, so it breaks before it makes and never joins the summing nodes (`doc/frontend.md`). In the demodulating choppers the pfet switches of both states conduct for a moment and the nfet ones of neither.
- The SC CMFB senses both outputs with C_S into `cmfb`. Its refresh capacitors C_R are charged to V_AGND minus `bias_p` in `phi1` and dumped between the outputs and `cmfb` in `phi2`. The loads' gates are the separate port `load_gate`. The front end joins `cmfb` and `load_gate`. Keeping them apart at the cell boundary lets the loop bench break the common-mode loop there.

| port | use |
| --- | --- |
| `inp`, `inn` | inputs, from the summing nodes |
| `outp`, `outn` | outputs |
| `cmfb` | SC CMFB sense node |
| `load_gate` | gates of the second-stage loads, joined to `cmfb` in the front end |
| `v_agnd` | output common-mode target |
| `bias_n`, `bias_p`, `cascode_n`, `cascode_p` | from the bias cell |
| `phi1`, `phi2` | CMFB refresh phases |
| `phi1d`, `phi2d` | chopper state |
| `vdd`, `vss` | supply |

## Bias

The bias cell is a constant-gm core. MB1 sets the gm against RB (`res_high_po`, 55.2 kOhm), MB2 is four fingers of MB1, and the pfet mirror MB3A/MB3B makes `bias_p`. Each cascode gate comes from a diode at its cascode's density on a `res_high_po` resistor, fed by a copy of the core current. The start-up branch is a stack of 27 long pfets on `bias_n` that pulls `startup` high while the core is off. MSD then holds it low once the core runs, and MSK pulls `bias_p` down while `startup` is high. The sizing refuses a stack that leaks more than 0.1 uA once released.

`scripts/bias_startup.sh` ramps vdd of the bias cell alone from 0 V in 1 ms at the six corners of the specification and reads the cell 2 ms after the ramp. It runs outside CI. Its run of 2026-12-21 on the resized bias cell (the netlists of commit 063e6cd, 27 pfets in the stack) gives the figures below. The core starts at every corner, and the stack leaks at most 43 nA once released. The run of 2026-12-20 on the cell before step 5b, whose mirror MB3 was 0.51 by 1 um and whose stack held 17 pfets, leaked at most 66 nA. The front end's own start-up row waits for the start-up bench of step 5.

| corner | `bias_n` passes 0.3 V (ms) | `bias_n` (V) | `bias_p` (V) | `startup` (mV) | supply (uA) | stack leak (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 0.27 | 0.663 | 0.538 | 0.06 | 3.30 | 3.8 |
| tt_hot | 0.38 | 0.584 | 0.722 | 0.29 | 4.89 | 19.3 |
| ss_cold | 0.30 | 0.673 | 0.359 | 0.00 | 2.79 | 0.2 |
| ss_hot | 0.42 | 0.592 | 0.548 | 0.11 | 4.20 | 6.3 |
| ff_cold | 0.25 | 0.654 | 0.714 | 0.28 | 4.04 | 19.8 |
| ff_hot | 0.35 | 0.579 | 0.891 | 0.54 | 5.90 | 42.6 |

## Loop bench

`benches/loop.sp` is written by `brusize benches`. It holds the bias cell, the op-amp and, on each side, the integrator load with real switch devices of the sized widths: C_f with its reset switch, both C_FB halves with their switches, C_c with its drive, and the plate switches to a plate of 10 pF wiring plus the 100 fF sensor. The SC CMFB refresh is replaced by its DC equivalent, a current fs C_R ((V_out - V_cmfb) - (V_AGND - V_BP)) from each output into `cmfb`. The bench adds the following ideal elements of its own, which never enter a cell:

- 1 GOhm across each C_f and from each sensor plate and each plate of a C_FB half to V_AGND, and 100 MOhm from each summing node to V_AGND, so that ngspice finds a DC point,
- the Tian probes: a voltage and a current source at each output for the differential loop, and the same pair between `cmfb` and `load_gate` for the common-mode loop,
- `Vnoise` in series with `inp`, the input reference of the noise analysis.

The bench runs four states: plates connected (with C_FB half a feeding back) and non-overlap (plates open), each in chopper state 1 and 2. For each state it prints the differential and common-mode phase margins from the Tian loop gain, and the DC gain and unity-gain frequency of the open-loop differential gain with the load of that state attached. It then prints the worst of each (`phase_margin_deg`, `cm_phase_margin_deg`, `dc_gain_db`) and the least `ugbw_mhz` of the plates-connected states. A margin is counted from the loop's own phase at DC, so a positive loop gives 0 or less, and a loop that never reaches unity prints 0 with a note. The noise analysis runs with the plates connected in chopper state 1 and prints the input density at 1 MHz (`input_noise_nv`), the least density from 1 kHz to 10 MHz (`input_noise_floor_nv`) and the density at the odd harmonics of fs up to 15 fs (`input_noise_h1_nv` to `input_noise_h15_nv`). For the plates-connected states it also prints the frequency where the differential loop gain crosses unity (`crossover_plates_chop1_khz`, `crossover_plates_chop2_khz`), which is the closed-loop bandwidth of that state. The noise model (`doc/noise.md`) reads these figures.

`tests/loop_probe.rs` runs the probe on small circuits whose answers are known: a two-pole loop whose margin the test computes from its transfer function, the same loop made positive, a loop below unity, the worst kept in either order of the states, and an amplifier with a known loaded unity-gain frequency.

## Results on the schematic

The `signoff run` of 2026-12-21 at commit 063e6cd gives the figures below on the schematic of the resized first stage. Both chopper states give the same figures to the digits of the table. The differential margin and the DC gain are worst with the plates connected, and the common-mode margin is worst with the plates open, at every corner.

| corner | current (uA) | phase margin (deg) | CM phase margin (deg) | DC gain (dB) | UGBW (MHz) | noise at 1 MHz (nV/rtHz) | noise at fs (nV/rtHz) | noise floor (nV/rtHz) | output CM error (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 31.9 | 96.7 | 102.2 | 142.0 | 3.41 | 32.7 | 33.6 | 28.3 | -3.4 |
| tt_hot | 46.3 | 94.0 | 103.1 | 136.5 | 3.38 | 43.6 | 41.1 | 36.2 | +0.4 |
| ss_cold | 27.1 | 97.2 | 104.6 | 139.2 | 2.57 | 38.7 | 35.9 | 31.3 | -3.2 |
| ss_hot | 40.0 | 95.0 | 105.8 | 134.6 | 2.81 | 50.5 | 43.3 | 39.0 | +0.1 |
| ff_cold | 38.6 | 95.4 | 99.8 | 143.6 | 4.45 | 27.4 | 31.2 | 25.2 | -3.4 |
| ff_hot | 55.6 | 92.4 | 100.6 | 135.4 | 4.02 | 37.2 | 38.7 | 33.1 | +0.5 |

The `phase_margin` and `cm_phase_margin` rows (at least 55 and 45 degrees) are met at every corner, and so is the stretch row `dc_gain` (90 dB). The two binding rows stay open in `signoff/pending` until the op-amp and bias are laid out and the rows are judged after extraction (step 6). With the plates open the differential margins are 98.6 to 106.2 degrees, and with them connected the common-mode margins are 102.1 to 107.0 degrees. At tt_hot the differential loop crosses unity at 276 kHz with the plates connected and at 1.06 MHz with them open. The common-mode loop crosses at 76 kHz and 79 kHz.

The sizing before step 5b (a 0.5 um pair at gm/ID 20 and a 3.53 pF Miller capacitor) gave 87.7 to 93.7 degrees of phase margin, 104.6 to 117.5 dB of DC gain, 3.15 to 5.62 MHz of UGBW and 45.9 to 59.0 nV/rtHz at 1 MHz in the `signoff run` of 2026-12-20. Every device of the op-amp but the tail is now longer, and the DC gain is 26 to 30 dB higher. The ratio gm1/C_M is about half of what it was (154 uS over 9.64 pF against 110 uS over 3.53 pF), and the loop with the plates connected crossed unity at 599 kHz at tt_hot before.

## Hand calculations

The figures that the bench reports but signoff does not re-simulate are the unity-gain frequency and the common-mode phase margin. We compare each with a hand calculation at tt and 27 C, where the sizing is made, against the loop bench run at the same point.

The comparison run for the resized stage was the tt_hot deck that `signoff run` wrote in the clean-clone CI run of commit 75d9520, with `.temp 27`, run with ngspice on 2026-12-21, and a copy of it whose control block prints the operating point of M1, M3 to M8 alone. The bench gives a UGBW of 3.42 MHz, common-mode crossovers of 77.8 kHz (plates connected) and 80.4 kHz (plates open) and common-mode margins of 104.1 and 102.3 degrees. The hand figures take gm, g_ds and the gate capacitances from that operating point.

Unity-gain frequency. M1 carries 6.87 uA at 153.5 uS (the sizing: 7.0 uA at gm/ID 22, 154 uS), and C_M = 9.641 pF. M6 carries 7.11 uA at 64.2 uS, a gm/ID of 9.0, and not the 8 of its choice. The sinks, whose V_GS the drivers share and whose density they copy, are sized at gm/ID 8 for half the cascode current of the design, 0.5 x 7.0 uA = 3.5 uA. The folding sources are then drawn in whole fingers of MB3's 1.0 uA, 10 fingers for 10.5 uA, so the cascodes and sinks carry 3.0 uA, and the sinks' 1.5 uA per half runs at gm/ID 9.0 (ngspice, a lone 1.175 x 4 um nfet at their V_GS). The sizing's own operating point carries the lower current (its zero lies at 2.89 MHz). R_Z = 21.27 kOhm. The load of each output with the plates connected is C_f and the C_FB half (1.50 pF) in series with the summing node (10.1 pF of plate, 0.10 pF of C_c and 1.22 pF of pair gate), 1.33 pF, plus C_S (0.15 pF) and about 30 fF of drains, 1.51 pF in all. The first-stage output carries about 0.18 pF (the gate of M6, 0.12 pF, two sink gates, 52 fF, and drains).

- one pole: gm1 / (2 pi C_M) = 2.53 MHz,
- zero: 1 / (2 pi C_M (R_Z - 1/gm6)) = 2.90 MHz,
- second pole: gm6 / (2 pi (C_L + C_1 (1 + C_L / C_M))) = 5.95 MHz,
- unity of (2.53 MHz / f) |1 + j f / 2.90 MHz| / |1 + j f / 5.95 MHz|: 3.39 MHz.

The bench gives 3.42 MHz, 1 % above the hand figure. The one-pole figure alone is 26 % low, because the zero lies below the unity-gain frequency. With gm6 at the choice's 8 x 7.0 uA = 56 uS the zero would lie at 4.84 MHz and the hand figure at 2.57 MHz. The sizing's loop model gives 3.02 MHz at tt and 27 C, 12 % below the bench.

Common-mode loop. The two sense capacitors C_S (0.145 pF each) pass 2 C_S / (2 C_S + C_G) = 0.22 of the output common mode to `load_gate`, where C_G = 1.01 pF is the gates of both loads (7 fingers of 3.635 x 4 um each, 0.50 pF in ngspice). The loads have gm7 = 70.8 uS, the drivers gm6 = 64.2 uS, and the split sinks give the first stage a common-mode conductance of 2 gm8 = 27.0 uS per side. g_o = g_ds6 + g_ds7 = 0.30 uS. The output's common-mode load is 1.47 pF with the plates connected and about 0.27 pF with them open (C_f in series with the 0.15 pF left on the summing node, C_S against the moving `load_gate`, and drains). The half-circuit loop gain

T(f) = 0.22 gm7 / (g_o + j omega C_L + Y_M + (gm6 - Y_M) Y_M / (2 gm8 + j omega C_1 + Y_M)), with Y_M = j omega C_M / (1 + j omega R_Z C_M),

crosses unity at 76.4 kHz with 70.3 degrees of lag (a margin of 109.7 degrees) with the plates connected, and at 79.4 kHz with 69.4 degrees of lag (110.6 degrees) with them open. The bench gives 77.8 and 80.4 kHz and 104.1 and 102.3 degrees: the crossovers lie within 2 % and the margins 5.6 and 8.3 degrees below the hand figures. Against the sizing before step 5b the crossover has fallen by a factor of 12, because the loads' gates grew from about 40 fF to 1.01 pF and now take most of the sensed signal.

The rest of this section is of the sizing before step 5b, both the hand figures and the ngspice figures that they are compared with. The comparison run was the tt_hot deck that `signoff run` wrote, with `.temp 27` and a print of the operating point of M1, M6 and M7 added, run with ngspice on 2026-12-20. It gives a UGBW of 4.33 MHz, a common-mode crossover of 955 kHz and a common-mode margin of 132.9 degrees. M1 there carries 5.51 uA at 110.5 uS, against 5.50 uA and 110.0 uS in the sizing.

The load of each output with the plates connected is C_f and the C_FB half (1.50 pF) in series with the summing node (10.1 pF of plate, 0.10 pF of C_c and about 30 fF of op-amp input), plus C_S (0.15 pF) and about 30 fF of drains, 1.49 pF in all. The first-stage output carries about 55 fF (the gate of M6 and two sink gates, 42 fF, and junctions).

Unity-gain frequency, from gm1 = 20 x 5.50 uA = 110.0 uS, gm6 = 10 x 6.68 uA = 66.8 uS, C_M = 3.528 pF and R_Z = 19.44 kOhm:

- one pole: gm1 / (2 pi C_M) = 4.96 MHz,
- zero: 1 / (2 pi C_M (R_Z - 1/gm6)) = 10.1 MHz,
- second pole: gm6 / (2 pi (C_L + C_1 (1 + C_L / C_M))) = 6.78 MHz,
- unity of (4.96 MHz / f) |1 + j f / 10.1 MHz| / |1 + j f / 6.78 MHz|: 4.52 MHz.

The bench gives 4.33 MHz, 4 % below the hand figure. The one-pole figure alone is 15 % high.

Common-mode loop. The loads (gm7 = 8 x 6.68 uA = 53.4 uS for each side) drive each output. The sense capacitors pass 2 C_S / (2 C_S + 40 fF) = 0.88 of the output to `load_gate`, where 40 fF is the load gates' capacitance. The refresh conductance fs C_R = 3.2 nS is negligible above 1 kHz. Below a few MHz the Miller capacitor loads each output with gm6 in series with C_M, against the first stage's own common-mode conductance of the split sinks, 2 gm8 = 30.9 uS, and the output's common-mode load is 1.36 pF. The half-circuit loop gain is

T(f) = 0.88 gm7 / (g_o + j omega C_L + Y_M + (gm6 - Y_M) Y_M / (2 gm8 + j omega C_1 + Y_M)), with Y_M = j omega C_M / (1 + j omega R_Z C_M).

It crosses unity at 804 kHz with 51.9 degrees of lag, a margin of 128.1 degrees. The bench gives 955 kHz and 132.9 degrees. The crossover differs by 16 %, most of it from gm7, which ngspice puts at 59.0 uS against 53.4 uS in the sizing.

## Predictions against ngspice

`brusize predict` compares four figures of the sizing (`build/predictions.json`) with the loop bench of the last `signoff run` at the six corners: the current, the unity-gain frequency, the input noise at 1 MHz (`input_noise_nv`) and the input noise at fs (`input_noise_h1_nv`). `make test` runs it. A figure more than 25 % off must stand in `signoff/pending` as `brusize:predict:frontend:CORNER.FIGURE` with both figures. On the `signoff run` of 2026-12-21 at commit 063e6cd all 24 figures lie within 25 %, so no such row may stand. The current lies within 2.5 % of the bench. The unity-gain frequency is 8.5 to 14.1 % below the bench, the noise at 1 MHz 15.6 to 18.0 % below and the noise at fs 11.0 to 14.4 % below.

The noise prediction adds the flicker noise of the pair, the folding sources and the sinks from the tables' flicker data, and the second stage, at the frequency that the bench prints. The last two columns give the pair's own thermal and flicker density at fs, referred to the input, from the same file.

| corner | bench at 1 MHz | predicted | bench at fs | predicted | pair thermal at fs | pair flicker at fs |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 32.7 | 26.8 | 33.6 | 29.4 | 15.5 | 12.8 |
| tt_hot | 43.6 | 36.3 | 41.1 | 36.1 | 22.8 | 15.6 |
| ss_cold | 38.7 | 32.0 | 35.9 | 31.9 | 16.9 | 13.2 |
| ss_hot | 50.5 | 42.6 | 43.3 | 38.4 | 24.2 | 15.7 |
| ff_cold | 27.4 | 22.5 | 31.2 | 26.8 | 14.0 | 12.4 |
| ff_hot | 37.2 | 31.0 | 38.7 | 33.5 | 21.0 | 15.2 |

All figures are in nV/rtHz. The chopper folds the pair's density at fs and its odd harmonics back into the signal band, so the pair is now 3 um long with 266 um^2 of gate per device, and the sizing refuses a pair whose 1/f density at fs lies above its thermal density at any corner or crossing. In the sizing its flicker density at fs is 0.65 to 0.88 times its thermal density at the six corners, and 0.90 times at the crossing of ss, -40 C and low passives, which comes closest to the limit. The sinks lie between the choppers too, and in the same file their flicker density at fs (12.7 to 14.5 nV/rtHz) lies above their thermal density (7.1 to 11.8 nV/rtHz) at every corner. No refusal covers them. The noise model of `doc/noise.md` reads the bench's density at the odd harmonics, so the folded part is carried either way.

On the sizing before step 5b the pair was 0.5 um long with 3.8 um^2 of gate per device, and its flicker corner lay near 1 MHz. The noise at 1 MHz was then 34 to 45 % above a thermal-only prediction, and the folded flicker density was three to four times the thermal part (the `signoff run` of 2026-12-20 and an ngspice noise summary of its loop decks).

## Common-mode loop sign

The planted patch `tests/faults/cmfb_on_first_stage.patch` moves the SC CMFB onto the folding sources and ties the second-stage loads to `bias_p`. The common-mode loop then has two inversions after the sense node and is positive. `signoff run` builds the patched netlists and must see `spec:cm_phase_margin` fail. In its run on the sizing before step 5b the patched op-amp latched at its DC point, its common-mode loop gain stayed below unity and the margin printed 0 at all six corners. On the resized stage, in the `signoff run` of 2026-12-21 at commit 11a858a, it does the same: the margin prints 0 at all six corners and the row catches the fault. The branch of the probe that reports a positive loop with gain above unity is tested on its own in `tests/loop_probe.rs`. `tests/netlists.rs` also checks that `cmfb` and `load_gate` reach only the second-stage loads and the CMFB.

## Open points

- The sizing reads low against the bench at every corner: the unity-gain frequency by 8.5 to 14.1 % and the input noise by 11.0 to 18.0 %. Both lie within the 25 % rule, but on the same side at every corner.
- The sinks' 1/f density at fs lies above their thermal density at every corner, and only the pair is held by a refusal (above).
- The folding sources are drawn in whole fingers of the bias mirror, 10.0 uA for the 10.5 uA of the design, so the cascodes and sinks carry 3.0 uA instead of half the pair's 7.0 uA, and the sinks and drivers run at gm/ID 9.0 instead of the 8 of their choice (above). The sizing's operating point carries the currents that the circuit runs at, but `build/sizing.json` still gives the sinks and drivers the choice's gm/ID and the fold ratio of 0.5.
- The gm/ID tables hold five finger widths, and every device is read at its own. In an ngspice operating point of the loop bench on 2026-12-21, `bias_p` and `bias_n` lie within 1.3 mV of the sizing at tt_27, ss_cold and ff_hot, where the 5 um tables left them 4 to 10 mV off (`doc/sizing.md`). The cascode lines are still 12.0 and -10.6 mV off at ff_hot, from the drops across RCN and RCP.
- The latch and the CMFB's inverters and refresh switches use fixed minimum sizes rather than sized roles.
- The bench's DC paths and the CMFB's DC equivalent are ideal. The switched refresh is simulated only in the transient benches of step 5.
- The one-sided first-stage current-source mismatch of design review 13 was run in step 5c on the front end (`doc/frontend.md`, Characterisation): one sink 1 % off gives 10.95 mV with the lower demodulator bypassed and -0.005 mV with both running, at tt_hot. With the choppers running, an offset behind them reaches V_o1 at 39 to 50 times instead of the 41.4 that the sizing's 0.02 mV limit takes (design review 34).
