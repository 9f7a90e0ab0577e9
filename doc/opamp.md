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

The bias cell is a constant-gm core. MB1 sets the gm against RB (`res_high_po`, 54.9 kOhm), MB2 is four fingers of MB1, and the pfet mirror MB3A/MB3B makes `bias_p`. Each cascode gate comes from a diode at its cascode's density on a `res_high_po` resistor, fed by a copy of the core current. The start-up branch is a stack of 17 long pfets on `bias_n` that pulls `startup` high while the core is off. MSD then holds it low once the core runs, and MSK pulls `bias_p` down while `startup` is high. The sizing refuses a stack that leaks more than 0.1 uA once released.

`scripts/bias_startup.sh` ramps vdd of the bias cell alone from 0 V in 1 ms at the six corners of the specification and reads the cell 2 ms after the ramp. It runs outside CI. Its run of 2026-12-20 on the committed netlist gives the figures below. The core starts at every corner, and the stack leaks at most 66 nA once released. The front end's own start-up row waits for the start-up bench of step 5.

| corner | `bias_n` passes 0.3 V (ms) | `bias_n` (V) | `bias_p` (V) | `startup` (mV) | supply (uA) | stack leak (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 0.33 | 0.670 | 0.588 | 0.09 | 3.41 | 5.6 |
| tt_hot | 0.32 | 0.594 | 0.771 | 0.44 | 5.05 | 29.4 |
| ss_cold | 0.36 | 0.680 | 0.403 | 0.004 | 2.86 | 0.2 |
| ss_hot | 0.36 | 0.601 | 0.585 | 0.17 | 4.28 | 9.4 |
| ff_cold | 0.31 | 0.662 | 0.769 | 0.41 | 4.22 | 30.1 |
| ff_hot | 0.30 | 0.590 | 0.947 | 0.82 | 6.16 | 65.6 |

## Loop bench

`benches/loop.sp` is written by `brusize benches`. It holds the bias cell, the op-amp and, on each side, the integrator load with real switch devices of the sized widths: C_f with its reset switch, both C_FB halves with their switches, C_c with its drive, and the plate switches to a plate of 10 pF wiring plus the 100 fF sensor. The SC CMFB refresh is replaced by its DC equivalent, a current fs C_R ((V_out - V_cmfb) - (V_AGND - V_BP)) from each output into `cmfb`. The bench adds the following ideal elements of its own, which never enter a cell:

- 1 GOhm across each C_f and from each sensor plate and each plate of a C_FB half to V_AGND, and 100 MOhm from each summing node to V_AGND, so that ngspice finds a DC point,
- the Tian probes: a voltage and a current source at each output for the differential loop, and the same pair between `cmfb` and `load_gate` for the common-mode loop,
- `Vnoise` in series with `inp`, the input reference of the noise analysis.

The bench runs four states: plates connected (with C_FB half a feeding back) and non-overlap (plates open), each in chopper state 1 and 2. For each state it prints the differential and common-mode phase margins from the Tian loop gain, and the DC gain and unity-gain frequency of the open-loop differential gain with the load of that state attached. It then prints the worst of each (`phase_margin_deg`, `cm_phase_margin_deg`, `dc_gain_db`) and the least `ugbw_mhz` of the plates-connected states. A margin is counted from the loop's own phase at DC, so a positive loop gives 0 or less, and a loop that never reaches unity prints 0 with a note. The noise analysis runs with the plates connected in chopper state 1 and prints the input density at 1 MHz (`input_noise_nv`), the least density from 1 kHz to 10 MHz (`input_noise_floor_nv`) and the density at the odd harmonics of fs up to 15 fs (`input_noise_h1_nv` to `input_noise_h15_nv`). For the plates-connected states it also prints the frequency where the differential loop gain crosses unity (`crossover_plates_chop1_khz`, `crossover_plates_chop2_khz`), which is the closed-loop bandwidth of that state. The noise model (`doc/noise.md`) reads these figures.

`tests/loop_probe.rs` runs the probe on small circuits whose answers are known: a two-pole loop whose margin the test computes from its transfer function, the same loop made positive, a loop below unity, the worst kept in either order of the states, and an amplifier with a known loaded unity-gain frequency.

## Results on the schematic

`signoff run signoff/frontend.toml`, run on 2026-12-20 at the revision that closed step 3, gives the figures below on the schematic. Both chopper states give the same figures to the printed digits, and the plates-connected state is the worst at every corner. The `signoff run` of 2026-12-21, after step 5a gave the input chopper its break-before-make drive, gives the same phase margins, common-mode phase margins and DC gains to the printed digit. Its other columns were not compared.

| corner | current (uA) | phase margin (deg) | CM phase margin (deg) | DC gain (dB) | UGBW (MHz) | noise at 1 MHz (nV/rtHz) | noise floor (nV/rtHz) | output CM error (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt_cold | 31.2 | 92.5 | 132.1 | 114.6 | 4.17 | 49.2 | 45.6 | -9.2 |
| tt_hot | 46.1 | 88.3 | 134.8 | 108.1 | 4.28 | 55.1 | 53.0 | -12.8 |
| ss_cold | 26.6 | 93.7 | 133.1 | 111.2 | 3.15 | 53.1 | 51.4 | -11.9 |
| ss_hot | 39.9 | 88.6 | 135.6 | 104.6 | 3.36 | 59.0 | 58.2 | -17.7 |
| ff_cold | 37.7 | 90.9 | 130.8 | 117.5 | 5.62 | 45.9 | 40.0 | -6.0 |
| ff_hot | 55.1 | 87.7 | 133.3 | 109.8 | 5.56 | 51.7 | 47.6 | -8.3 |

The `phase_margin` and `cm_phase_margin` rows (at least 55 and 45 degrees) are met at every corner, and so is the stretch row `dc_gain` (90 dB). The two binding rows stay open in `signoff/pending` until the op-amp and bias are laid out and the rows are judged after extraction (step 6). In the non-overlap states the margins are 98.7 to 106 degrees and the common-mode margins 142 to 150 degrees. At tt_hot the differential loop crosses unity at 599 kHz with the plates connected and at 4.38 MHz with them open. The common-mode loop crosses at 974 kHz and 1.37 MHz.

## Hand calculations

The figures that the bench reports but signoff does not re-simulate are the unity-gain frequency and the common-mode phase margin. We compare each with a hand calculation from the sizing file at tt and 27 C, where the sizing is made, against the loop bench run at the same point. That run is the tt_hot deck that `signoff run` writes, with `.temp 27` and a print of the operating point of M1, M6 and M7 added, run with ngspice on 2026-12-20. It gives a UGBW of 4.33 MHz, a common-mode crossover of 955 kHz and a common-mode margin of 132.9 degrees. M1 there carries 5.51 uA at 110.5 uS, against 5.50 uA and 110.0 uS in the sizing.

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

`brusize predict` compares the sizing's predicted current, unity-gain frequency and input noise (`build/predictions.json`) with the loop bench of the last `signoff run` at the six corners, and `make test` runs it. A figure more than 25 % off must stand in `signoff/pending` as `brusize:predict:frontend:CORNER.FIGURE` with both figures. In the run above the current is within 6 % and the unity-gain frequency within 4 % at every corner. The input noise at 1 MHz is 34 to 45 % above the prediction at every corner, so six rows stand.

The prediction is the thermal density. We split the bench's noise by device with an ngspice noise summary of the loop decks of the same signoff run, referred to the input and summed by group. That study run was made on 2026-12-20 and its script is not in the repository. At 63 kHz, where the thermal part is flat, it matches the prediction within 2 % at every corner. At 1 MHz the input pair's flicker noise is still 35 to 37 nV/rtHz, as much as the thermal part.

| corner | bench at 1 MHz | predicted | thermal at 63 kHz | flicker at 63 kHz | flicker of M1 at 1 MHz |
| --- | --- | --- | --- | --- | --- |
| tt_cold | 49.2 | 29.2 | 29.3 | 121.6 | 35.2 |
| tt_hot | 55.1 | 35.9 | 35.9 | 126.4 | 36.7 |
| ss_cold | 53.1 | 33.4 | 33.0 | 123.3 | 35.4 |
| ss_hot | 59.0 | 38.8 | 38.8 | 128.2 | 37.0 |
| ff_cold | 45.9 | 25.1 | 25.5 | 119.9 | 35.0 |
| ff_hot | 51.7 | 32.5 | 32.8 | 124.5 | 36.4 |

All figures are in nV/rtHz. The flicker corner of the 0.5 um input pair lies near 1 MHz, far above the 64 kHz chopping frequency. The chopper therefore does not clear the pair's flicker noise. It moves it, and the noise around 64 kHz and its odd harmonics folds back into the signal band. For 1/f noise and a square-wave chopper the folded density is 0.92 times the density at 64 kHz, 111 to 118 nV/rtHz over the six corners, three to four times the thermal part. The noise model of step 4 must carry this term, and the input pair's length and area must be revisited against the `noise` row before layout.

## Common-mode loop sign

The planted patch `tests/faults/cmfb_on_first_stage.patch` moves the SC CMFB onto the folding sources and ties the second-stage loads to `bias_p`. The common-mode loop then has two inversions after the sense node and is positive. `signoff run` builds the patched netlists and must see `spec:cm_phase_margin` fail. In its run the patched op-amp latches at its DC point, its common-mode loop gain stays below unity and the margin prints 0 at all six corners. The branch of the probe that reports a positive loop with gain above unity is tested on its own in `tests/loop_probe.rs`. `tests/netlists.rs` also checks that `cmfb` and `load_gate` reach only the second-stage loads and the CMFB.

## Open points

- The noise model leaves out flicker noise, and the pair's flicker at the chopping frequency is three to four times its thermal noise (above).
- The gm/ID tables hold five finger widths, and every device is read at its own. In an ngspice operating point of the loop bench on 2026-12-21, `bias_p` and `bias_n` lie within 1.3 mV of the sizing at tt_27, ss_cold and ff_hot, where the 5 um tables left them 4 to 10 mV off (`doc/sizing.md`). The cascode lines are still 12.0 and -10.6 mV off at ff_hot, from the drops across RCN and RCP.
- The latch and the CMFB's inverters and refresh switches use fixed minimum sizes rather than sized roles.
- The bench's DC paths and the CMFB's DC equivalent are ideal. The switched refresh is simulated only in the transient benches of step 5.
- The one-sided first-stage current-source mismatch of design review 13 has not been run on this schematic yet.
