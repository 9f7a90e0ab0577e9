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

1. The pair current comes from the noise target. The thermal noise per unit current of the pair, the folding sources and the sinks is read from the tables, and the pair runs at gm/ID 20. A tenth of the noise power is left to the input chopper's resistance.
2. The first-stage devices are sized from their gm/ID and the current at tt and 27 C. The pair is split into an even number of fingers no wider than 4 um, and that is the array that `brusize layout` draws.
3. The cascode biases are sized so that the sinks' drain sits low in its window and the folding sources keep V_DSAT, the margin and 0.1 V at tt. The pfet side cannot go higher, because at 1.62 V and 125 C the pfet cascode bias must still fit under the supply.
4. The Miller capacitor is gm1 over 2 pi times the unity-gain target.
5. The second-stage current is the least that gives the phase-margin target in every feedback state at tt with the Miller zero at infinity. It must also keep the unity-gain frequency under the plates' load at 80 % of the target or more. The nulling resistor then puts the zero in the left half-plane at three times the highest crossover.
6. Each switch takes the kind that conducts better at its node at ss, -40 C and 1.62 V. Its width then meets, at every corner of the specification, its own limit at its own node voltage and body bias, with a factor of 0.8 in hand. Switches inside the loop keep their pole 8 times above the crossover of the states they conduct in, and switches outside it settle their load to 0.1 % in 40 % of a phase. The demodulating choppers also keep their IR drop below 10 mV. At the crossings the stack, the current, the output common mode and the start-up are held, but not the switch rules, which are set at ss, -40 C and 1.62 V.
7. Steps 5 and 6 repeat until the switches stop changing, because the crossovers depend on the switches.

## Refusals

| check | limit | where |
| --- | --- | --- |
| V_DS of every saturated device | V_DSAT + 50 mV | design corner, every corner and crossing |
| supply current | 72 uA; 40 uA at tt and 27 C | every corner and crossing |
| output common mode set by the SC CMFB | within 50 mV of V_AGND | every corner and crossing |
| phase margin, worst feedback state | 55 degrees | design corner and every corner |
| pole of a switch inside the loop | 8 times the crossover | design corner and every corner |
| settling of a switch outside the loop | 0.1 % in 40 % of a phase | design corner and every corner |
| start-up leak, release and kick | 0.1 uA; the detector sinks 10 times the leak; the kick passes less than 1 % of the core current once released | every corner and crossing |
| switch width | 100 um | sizing |

## Predicted figures

`brusize size specs/frontend.toml`, run on 2026-12-20 at the revision that added this note, gives the figures below. The unity-gain frequency is that of the open-loop differential gain with the plates connected. The phase margin is that of the worst of the three feedback states, with the switch resistances in the loop. The noise is the thermal density referred to the differential input.

| corner | current (uA) | UGBW (MHz) | DC gain (dB) | phase margin (deg) | noise (nV/rtHz) | output CM error (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C | 34.4 | 4.35 | 117.0 | 88.9 | 30.3 | -11.9 |
| tt_cold | 28.6 | 4.22 | 118.0 | 91.3 | 28.9 | -11.3 |
| tt_hot | 42.6 | 4.24 | 112.6 | 87.9 | 35.5 | -13.9 |
| ss_cold | 23.8 | 3.24 | 116.1 | 92.2 | 33.0 | -11.0 |
| ss_hot | 36.1 | 3.40 | 110.3 | 88.6 | 38.4 | -14.1 |
| ff_cold | 35.2 | 5.59 | 118.7 | 90.0 | 24.8 | -11.7 |
| ff_hot | 52.0 | 5.41 | 112.7 | 86.9 | 32.2 | -13.8 |
| ss, -40 C, 1.98 V | 25.4 | 3.54 | 121.1 | 95.6 | 36.1 | -12.1 |
| ff, 125 C, 1.62 V | 49.8 | 5.22 | 105.2 | 86.6 | 32.7 | -13.7 |
| ss, -40 C, low passives | 32.9 | 5.06 | 112.9 | 92.2 | 29.4 | -10.9 |
| ss, 125 C, low passives | 49.2 | 5.07 | 104.2 | 86.4 | 33.2 | -11.2 |
| ff, -40 C, high passives | 25.5 | 3.69 | 120.4 | 91.1 | 28.5 | -10.6 |
| ff, 125 C, high passives | 37.5 | 3.66 | 115.4 | 89.0 | 37.2 | -12.3 |

The current at tt and 27 C splits into 16.7 uA in the first stage, 13.6 uA in the second, 4.0 uA in the bias and 0.1 uA in the clock drivers. The least saturation margin is 58 mV above V_DSAT, on the folding sources at ss, -40 C with low passives. The phase margins exceed 85 degrees because the second stage is sized for the target with the zero at infinity and the zero then adds its lead.

## What the model leaves out

- Junction capacitance is estimated at 0.9 fF per um of width, because the tables are taken without diffusion areas. The extract of the sized pair (`doc/input_pair.md`) gives each inner source or drain region 0.145 um2 of area and 1.15 um of perimeter per um of width. The estimate has not been compared with the kit's junction model yet.
- Both chopper states are taken as equal, because each state's switches are the same size at the same node.
- The SC CMFB is taken as ideal: its capacitors load the outputs, and its refresh holds the control node at the bias line plus the output error.
- The clock drivers are taken to draw twice the charge of the switch gates each period.
- The split sinks are taken as matched. A mismatch between the halves of a sink turns part of their gm into a conductance across the first-stage outputs, which lowers the first stage's differential gain. The DC gain above is for matched halves. The loop bench's Monte Carlo will show the spread.

These predictions are compared with ngspice on the op-amp's schematic when the loop bench exists. Until then the tests check them against hand calculations at tt and 27 C (`tests/sizing.rs`), and check the loop model against an ngspice AC run of the same small-signal circuit (`tests/loop_model.rs`).
