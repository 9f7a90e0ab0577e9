# Op-amp sizing

The op-amp is a fully differential two-stage amplifier. The first stage is a folded cascode with the NMOS input pair, pfet folding sources, pfet and nfet cascodes, and split nfet sinks. The second stage is a common-source nfet driver on each side with a pfet load, compensated by a Miller capacitor and a `res_high_po` nulling resistor. `brusize size` sizes it from the gm/ID tables at tt and 27 C, then solves its operating point, loop and noise at every corner of the specification and at the crossings, and refuses the design if any limit below is broken.

The choices of gm/ID and length, each with its reason, are in `src/sizing/choices.rs`. The sized devices go to `build/sizing.json` and the predicted figures to `build/predictions.json`. Neither is committed.

## Topology

- The input chopper sits between the summing nodes and the pair's gates. The demodulating chopper is split in two. The upper half sits at the pfet cascode sources, so the pair and the folding sources lie ahead of it. The lower half sits at the nfet cascode sources, so the sinks lie ahead of it. Only the cascodes and the second stage lie behind both.
- The first stage's own common-mode control is the split sink. Each side's sink is two halves whose gates take the two first-stage outputs. They act as a diode to the common mode and as a current source to the difference. The first stage's output common mode therefore sits at the V_GS that the sinks need, which is also the V_GS of the second-stage drivers. The drivers have the sinks' density and length, so their current follows the sinks' by the width ratio at every corner. The loop has one inversion.
- The SC CMFB drives the gates of the second-stage loads, and its reference is the bias line of the folding sources. The loads have the same density and length as the folding sources, so the CMFB settles the output common mode at V_AGND plus the error of that match. The loop has one inversion.
- The bias is a constant-gm core. Its gm-setting nfet runs at gm/ID 18, with a fourfold partner and a `res_high_po` resistor. Each cascode gate comes from a diode at the cascode's own density stacked on a `res_high_po` resistor. That resistor's drop sets the drain voltage of the current source below the cascode. The drop is the core current times a resistor of the core's kind, so it rises with temperature roughly as the sources' V_DSAT does.
- The start-up branch is an inverter from the core's nfet gate line: a stack of long, narrow pfets pulls the start-up node high while the core is off, and an nfet kick then pulls the pfet gate line low. Once the core runs, the detector holds the node low and the stack leaks less than 0.1 uA.

## Sizing steps

1. The pair current comes from the noise target. The thermal noise per unit current of the pair, the folding sources and the sinks is read from the tables, and the pair runs at gm/ID 22 with 3 um channels. A tenth of the noise power is left to the input chopper's resistance. The length gives the pair the gate area that puts its 1/f density at fs below its thermal floor, because the chopper folds the density at fs and its odd harmonics into the band (`doc/noise.md`).
2. The first-stage devices are sized from their gm/ID and the current at tt and 27 C. The pair is split into an even number of fingers no wider than 4 um, and that is the array that `brusize layout` draws.
3. Every device that copies a bias device's current is drawn in that device's finger width, with a whole number of fingers: the tail in the fingers of MB1, the folding sources and second-stage loads in those of MB3, the nfet cascodes in those of their bias diode. Each pfet cascode is one finger of its whole width, because the kit draws one threshold per instance whatever its `m`, and only the area of one finger lowers the offset term that it leaves behind the choppers. The kit's models move the threshold with finger width. A 0.51 um pfet finger carries about twice the current per um of a 5 um finger at the same V_SG, so a mirror drawn in other widths would be off by that much. The whole finger counts move the currents by a few per cent, and the cascodes and sinks then carry what the sources leave over from the pair. The second-stage drivers carry the loads' current at the sinks' density, in fingers within 10 % of the sinks' width.
4. The cascode biases are sized so that the sinks' drain sits low in its window and the folding sources keep V_DSAT, the margin and 0.1 V at tt. The pfet side cannot go higher, because at 1.62 V and 125 C the pfet cascode bias must still fit under the supply.
5. The Miller capacitor is gm1 over 2 pi times the unity-gain target.
6. The second-stage current is the least, from the pair's current upward, that gives the phase-margin target in every feedback state at tt with the Miller zero at infinity. The floor at the pair's current keeps the outputs slewing with the plates' charge once the loop is narrow, where the phase margin alone would allow about 1 uA. It must also keep the unity-gain frequency under the plates' load at 80 % of the target or more. The nulling resistor then puts the zero in the left half-plane at three times the highest crossover.
7. Each switch takes the kind that conducts better at its node at ss, -40 C and 1.62 V. Its width then meets, at every corner of the specification, its own limit at its own node voltage and body bias, with a factor of 0.8 in hand. Switches inside the loop keep their pole 8 times above the crossover of the states they conduct in, and switches outside it settle their load to 0.1 % in 40 % of a phase. The demodulating choppers also keep their IR drop below 10 mV. The pole rule of the switches inside the loop also holds at the crossings, where ss, -40 C and 1.98 V give the pfets 0.93 V of body bias (design review 17). The settling rule is held at the corners only.
8. Steps 6 and 7 repeat until the switches stop changing, because the crossovers depend on the switches.

## Refusals

| check | limit | where |
| --- | --- | --- |
| V_DS of every saturated device | V_DSAT + 50 mV | design corner, every corner and crossing |
| supply current | 72 uA; 40 uA at tt and 27 C | every corner and crossing |
| output common mode set by the SC CMFB | within 50 mV of V_AGND | every corner and crossing |
| phase margin, worst feedback state | 55 degrees | design corner and every corner |
| pole of a switch inside the loop | 8 times the crossover | design corner, every corner and crossing |
| settling of a switch outside the loop | 0.1 % in 40 % of a phase | design corner and every corner |
| start-up leak, release and kick | 0.1 uA; the detector sinks 10 times the leak; the kick passes less than 1 % of the core current once released | every corner and crossing |
| switch width | 100 um | sizing |
| offset term behind the choppers (pfet cascode, nfet cascode, second stage) | 0.02 mV sigma at the input | design corner, every corner and crossing |
| the pair's 1/f density at fs | at or below its thermal density | design corner, every corner and crossing |
| V_AGND over the pair's V_GS and the tail's V_DSAT + 50 mV, with the summing nodes 20 mV below V_AGND | no shortfall | design corner, every corner and crossing |
| body bias of the switches at V_AGND, V_R and the lowest output | inside the tables (0 to 1.2 V) | every corner and crossing |

The last two are checked before the operating points are solved, because a reference without room leaves the tail or a switch body outside the tables. Their lines name the key (`references.v_agnd` or `references.v_r`) and the millivolts missing. A lookup that still falls outside a table is refused with the corners that read that table.

## Predicted figures

`brusize size specs/frontend.toml`, run on 2026-12-21 at commit 063e6cd, gives the figures below. The unity-gain frequency is that of the open-loop differential gain with the plates connected. The phase margin is that of the worst of the three feedback states, with the switch resistances in the loop. The noise is the thermal density referred to the differential input. `build/predictions.json` also gives the density at 1 MHz and at fs with the flicker noise and the second stage, which `brusize predict` compares with the loop bench.

| corner | current (uA) | UGBW (MHz) | DC gain (dB) | phase margin (deg) | noise (nV/rtHz) | output CM error (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 38.1 | 3.02 | 140.8 | 91.8 | 24.6 | -2.7 |
| tt_cold | 32.2 | 3.11 | 141.2 | 92.8 | 22.3 | -4.1 |
| tt_hot | 46.4 | 2.95 | 135.7 | 91.6 | 29.2 | -1.0 |
| ss_cold | 26.8 | 2.35 | 138.8 | 93.1 | 24.9 | -3.9 |
| ss_hot | 39.4 | 2.41 | 133.8 | 92.2 | 31.4 | -0.9 |
| ff_cold | 39.6 | 4.06 | 142.4 | 91.9 | 19.6 | -4.3 |
| ff_hot | 56.5 | 3.59 | 134.9 | 90.5 | 26.6 | -1.1 |
| ss, -40 C, 1.98 V | 28.5 | 2.74 | 143.0 | 94.6 | 26.1 | -4.5 |
| ff, 125 C, 1.62 V | 54.4 | 3.39 | 130.4 | 90.1 | 26.9 | -0.8 |
| ss, -40 C, low passives | 37.4 | 3.24 | 136.4 | 90.4 | 22.0 | -3.4 |
| ss, 125 C, low passives | 54.8 | 3.08 | 129.9 | 89.3 | 27.1 | -1.1 |
| ff, -40 C, high passives | 28.5 | 3.29 | 143.5 | 93.8 | 22.5 | -4.1 |
| ff, 125 C, high passives | 40.6 | 3.07 | 136.2 | 93.2 | 30.6 | -0.4 |

The current at tt and 27 C splits into 19.7 uA in the first stage, 14.3 uA in the second, 4.0 uA in the bias and 0.05 uA in the clock drivers. The least saturation margin is 66 mV above V_DSAT, on MCPF, the feed of the pfet cascode bias, at ss, 125 C with low passives. `doc/opamp.md` compares these figures with ngspice on the schematic. The phase margins exceed 89 degrees because the second stage carries at least the pair's current, more than the margin alone needs, and the zero then adds its lead.

## Offset behind the choppers

The cascodes M4 and M5 and the second stage lie behind both demodulating choppers, so their threshold mismatch gives an offset of one sign at both sampling edges, and the plate steering multiplies it by 41.4 at the output. `brusize size` predicts three such terms at every corner and crossing, as a sigma at the differential input, and refuses a design where any of them exceeds 0.02 mV.

- The pfet cascode. A threshold difference dV_T4 moves the cascode source by dV_T4 gm4 / (gm4 + gmb4 + g_ds4), because the body effect takes part of it. The fold node ahead of it conducts g_ds1 + g_ds3 through one switch of the upper chopper, and this current is referred to the input by gm1.
- The nfet cascode. Its source meets both halves of one split sink through the lower chopper, so the conductance there is 2 g_ds8 in series with the switch. The sink halves take their gates from both first-stage outputs, so their gm cancels for a difference and adds nothing. The share at the source is gm5 / (gm5 + gmb5 + g_ds5).
- The second stage. The driver mismatch and the load mismatch times gm7 / gm6 are summed as squares at the driver gates and divided by the first stage's gain, gm1 over the first-stage output conductance.

Each sigma of a threshold difference is A_dVT / sqrt(W L) of one finger. The netlist writes a device's fingers as `m=` on one instance, and the kit draws one threshold per instance, so the fingers of a device give no averaging. Only the area of one finger lowers the mismatch.

We checked the terms against ngspice on the op-amp netlist of the sizing before step 5b at tt and 27 C on 2026-12-21. The op-amp ran at its DC point in unity differential feedback, with the SC CMFB replaced by its DC equivalent as in the loop bench, and a 5 mV source was placed in series with one gate at a time. The input offset moved by the same amount in both chopper states. The formulas, fed with ngspice's own gm and g_ds, agree within 2 %. Without the body-effect share the cascode terms would be 22 % and 20 % high.

| gate with 5 mV | ngspice (uV) | formula (uV) |
| --- | --- | --- |
| M4A | 78.2 | 78.4 |
| M5A | 22.3 | 22.3 |
| M6A | 0.909 | 0.919 |
| M7A | 0.812 | 0.824 |

### Mismatch coefficients

`scripts/mismatch_study.sh` measures the kit's threshold mismatch. Each deck holds 1000 pairs of diode-connected single instances of one size at tt and 27 C, with `mc_mm_switch=1`, a fixed current per square and its own fixed seed. It prints sigma(dV_GS) of the pairs, which is the threshold difference alone, and fits A_dVT by least squares through the origin. ngspice draws the kit's `agauss` when it reads a deck and ignores `rndseed` there, so each run calls `setseed` in a control block and then sources the deck. Its run of 2026-12-21 (`tests/cases/mismatch/study.txt`) gave the figures below, and a second run gave the same digits. The run took 51 s on two cores.

| type | W x L (um) | sigma (mV) | sigma sqrt(WL) (mV um) |
| --- | --- | --- | --- |
| nfet | 0.5 x 0.5 | 18.83 | 9.42 |
| nfet | 0.66 x 1 | 8.91 | 7.24 |
| nfet | 1.9 x 0.5 | 6.18 | 6.03 |
| nfet | 2 x 1 | 3.96 | 5.60 |
| nfet | 5 x 2 | 1.59 | 5.02 |
| nfet | 2 x 1, m = 3 | 3.94 | 5.57 |
| pfet | 0.5 x 0.5 | 16.44 | 8.22 |
| pfet | 0.66 x 1 | 10.15 | 8.25 |
| pfet | 1.9 x 0.5 | 8.28 | 8.07 |
| pfet | 2 x 1 | 5.77 | 8.16 |
| pfet | 5 x 2 | 2.63 | 8.31 |
| pfet | 2 x 1, m = 3 | 5.76 | 8.15 |

The fits are A_dVT = 8.20 mV um for the pfet and 8.13 mV um for the nfet, and `src/sizing/choices.rs` carries them. The pfet follows 1/sqrt(WL) within 2 % at every size, as the kit's constant of 5.856 mV um per instance (8.28 mV um for a pair) says. The nfet does not. The kit multiplies its nfet mismatch by factors that grow for narrow and short devices, so sigma sqrt(WL) falls from 9.4 to 5.0 mV um between the smallest and the largest size. The single coefficient is 14 % low at 0.5 x 0.5 um, 12 % high at a 0.66 x 1 um finger (the nfet cascode before step 5b), and up to 62 % high for wide, long fingers. The kit's mismatch is a pure threshold shift that does not depend on corner or temperature, so the coefficients serve every corner. The m = 3 rows match the m = 1 rows, which confirms that the multiplier gives no averaging.

### Today's sizing

On the sizing before step 5b every corner was refused by the cascode terms. At tt and 27 C the pfet cascode term was 0.137 mV, from g_ds1 = 0.76 uS, g_ds3 = 1.40 uS, gm1 = 107.6 uS, a share of 0.81 at the source and 8.40 mV for dV_T4 (1.905 x 0.5 um fingers). Over the corners and crossings M4 gave 0.115 to 0.232 mV, M5 0.034 to 0.048 mV (9.97 mV for dV_T5, 0.665 x 1 um fingers) and the second stage 1.5 to 5.0 uV.

The resized first stage passes at every corner and crossing. `brusize size`, run on 2026-12-21 at commit 063e6cd, gives the terms below as sigmas at the input.

| corner | M4 (uV) | M5 (uV) | M6 and M7 (uV) |
| --- | --- | --- | --- |
| tt, 27 C | 9.2 | 4.8 | 0.090 |
| tt_cold | 11.6 | 5.3 | 0.091 |
| tt_hot | 7.6 | 4.5 | 0.142 |
| ss_cold | 13.9 | 5.5 | 0.112 |
| ss_hot | 8.3 | 4.7 | 0.153 |
| ff_cold | 10.3 | 5.1 | 0.080 |
| ff_hot | 7.3 | 4.5 | 0.159 |
| ss, -40 C, 1.98 V | 10.0 | 5.2 | 0.078 |
| ff, 125 C, 1.62 V | 9.1 | 4.8 | 0.198 |
| ss, -40 C, low passives | 17.1 | 5.8 | 0.138 |
| ss, 125 C, low passives | 9.9 | 5.2 | 0.202 |
| ff, -40 C, high passives | 9.5 | 4.9 | 0.074 |
| ff, 125 C, high passives | 6.9 | 4.1 | 0.153 |

Each pfet cascode is now one finger of 24.815 x 2 um (49.6 um^2), so dV_T4 has a sigma of 1.16 mV instead of 8.40 mV. The pair is 3 um long and the folding sources 4 um, which lowers g_ds1 and g_ds3, and gm1 rises to about 154 uS at 7.0 uA. At tt and 27 C the M4 term falls 15 times, to 9.2 uV. The threshold gives a factor of 7.2 and the rest, about 2, comes from (g_ds1 + g_ds3) / gm1 and the share at the source. The largest term is 17.1 uV, from M4 at ss, -40 C with low passives, 86 % of the limit. The nfet cascodes, in 2.295 x 2 um fingers, see 3.80 mV for dV_T5.

## What the model leaves out

- The tables hold five finger widths (0.42, 1, 2, 5 and 100 um), and a finger between two of them is interpolated in ln W. Single-finger ngspice sweeps run on 2026-12-21 while the tables took their five widths, whose decks were not kept, put V_GS at a given current density within 5.4 mV of the tables for analog fingers of 1 to 4 um at tt, ss and ff, and switch conductance within 4 % above 1 um. Between 0.42 and 1 um the kit's bin edge at 0.55 um left up to 27 mV, and no analog finger of this sizing lies there. Two checks that are kept: `a_looked_up_point_matches_ngspice` in `tests/gmid.rs` holds the committed slice against single fingers in ngspice at tt and 27 C in every CI run, and in its run of 2026-12-21 at commit a52bba1 it read I_D within 3.0 % and gm within 2.9 % at the swept widths and between them. At the sinks' finger (1.175 x 4 um, gm/ID 8, V_DS = 0.25 V, tt and 27 C) the full tables of 2026-12-21 at commit 75d9520, read at 1 and 2 um and interpolated in ln W by hand, give 1.480 uA/um against 1.478 uA/um from an ngspice sweep of the single finger on the same day (`doc/opamp.md`). The loop bench's operating point against the sizing is in the table below.
- Junction capacitance is estimated at 0.9 fF per um of width, because the tables are taken without diffusion areas. The extract of the pair of the sizing before step 5b (`doc/input_pair.md`) gave each inner source or drain region 0.145 um2 of area and 1.15 um of perimeter per um of width. The estimate has not been compared with the kit's junction model yet.
- Both chopper states are taken as equal, because each state's switches are the same size at the same node.
- The SC CMFB is taken as ideal: its capacitors load the outputs, and its refresh holds the control node at the bias line plus the output error.
- The clock drivers are taken to draw twice the charge of the switch gates each period.
- The split sinks are taken as matched. A mismatch between the halves of a sink turns part of their gm into a conductance across the first-stage outputs, which lowers the first stage's differential gain. The DC gain above is for matched halves. The loop bench's Monte Carlo will show the spread.

An ngspice operating point of the loop bench (the circuit of `benches/loop.sp` with the corner's model sections and an `op` alone) was run on 2026-12-21 at tt_27, ss_cold and ff_hot with the netlists of commit cc8d591, whose tables held only 5 um fingers, and with those of the sizing that reads every device at its own finger width. The table gives ngspice minus `nodes_v` of `build/predictions.json`, in mV.

| node | tt_27, 5 um | tt_27 | ss_cold, 5 um | ss_cold | ff_hot, 5 um | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| `bias_p` | +6.7 | -0.7 | +5.0 | -1.3 | +9.9 | +0.5 |
| `bias_n` | +7.2 | +1.1 | +9.3 | +0.8 | +4.3 | +1.1 |
| `cascode_n` | +16.6 | -0.5 | +17.0 | -6.5 | +20.9 | +12.0 |
| `cascode_p` | -1.2 | -1.5 | -1.5 | +1.8 | -5.3 | -10.6 |
| `tail` | +13.4 | +16.7 | +12.2 | +16.3 | +15.0 | +17.4 |
| `fold` | +10.7 | +2.9 | +10.3 | +5.2 | +6.1 | -5.8 |
| pair V_GS | +7.1 | +4.0 | +8.0 | +4.0 | +5.8 | +3.7 |

The bias lines now agree within 1.3 mV. The tail sits 16 to 17 mV higher in ngspice, because the sizing takes the summing nodes 20 mV below V_AGND and the operating point holds them at V_AGND. The pair's V_GS, the gate less the tail, is what the tables set, and it differs by 4 mV. At ff_hot the cascode lines are 12.0 and -10.6 mV off. That error is in the drops across RCN and RCP (539.5 mV against 529.1 mV, and 431.4 mV against 422.7 mV), while the diodes' V_GS agree within 2 mV.

`brusize predict` compares the current, unity-gain frequency and input noise with the loop bench on the op-amp's schematic at the six corners of the specification (`doc/opamp.md`). The tests also check them against hand calculations at tt and 27 C (`tests/sizing.rs`), and check the loop model against an ngspice AC run of the same small-signal circuit (`tests/loop_model.rs`).
