# Equations and charge model

## Equations (1) to (7)

`src/equations.rs` holds the charge equations of Zhang and Chan, "A low-power switched-capacitor capacitive transducer with high resolution" (Section III.B), in the paper's symbols. A `Transducer` carries V_R, V_AGND, C_f, C_FB and T = 1/fs. Equations (1) and (2) return the charge left over at the + and - summing nodes for a trial output, so that a test can check that the solutions `v_out_plus` and `v_out_minus` leave none. Equation (3) is the exact V_o1(z), equations (4) to (6) replace z^-1 by 1 - sT, and equation (7) is the DC value for C_S1 = C_S0 + dC and C_S2 = C_S0 - dC.

The approximation error of (6) or (7) is the relative error of its magnitude against the magnitude of (3) at the signal frequency f, which must lie between 0 and fs/2. The module refuses a capacitance or fs that is not positive, V_R equal to V_AGND, and any value that is not finite.

## Use case 3

`tests/usecase3.rs` runs the paper's arithmetic at f = 1 kHz, fs = 64 kHz and |V_R - V_AGND| = 1 V, with a 2 g input at 10 fF/g (dC = 20 fF peak). It runs the capacitor ratio in both orders, because at C_f = C_FB a mix-up of the two capacitors changes nothing. A figure misses when it differs from the printed one by half of its last digit or more.

| C_f | C_FB | error of (6) | error of (7) | ideal output |
| --- | --- | --- | --- | --- |
| 1 pF | 1 pF | 0.4754 % (0.475) | 0.9585 % (0.958) | 160.000 mV pp (160) |
| 2 pF | 1 pF | 0.9216 % (0.922) | 2.8486 % (2.849) | 160.000 mV pp (160) |
| 1 pF | 2 pF | 0.2398 % (0.240) | 0.3605 % (0.360) | 80.000 mV pp (80) |

The figures are those that `cargo test --test usecase3 -- --nocapture` printed on 2026-12-20, with the printed figures of the paper and the design review in parentheses.

The planted fault `tests/faults/equation7.patch` divides equation (7) by C_f instead of C_FB. Its `[[fault]]` entry in `signoff/frontend.toml` runs the use case 3 test on the patched copy, which then reports 80 mV and an error of 48.6 % for (7) at C_f = 2 pF, and 160 mV and 100.7 % at C_FB = 2 pF.

## Charge model

`src/charge.rs` steps the front end through whole clock periods as a network of ideal capacitors and ideal switches. The op-amp is ideal and holds only its differential input, at zero or at an offset. An ideal output CMFB holds V(outp) + V(outn) at 2 V_AGND. Nothing holds the summing nodes' common mode, which follows from charge conservation, and this is what separates the two connections below. At every switch event the model solves for the voltages of the floating islands so that each keeps its charge.

A period has eight switch states, taken from the clock table of the plan. The chopper state follows `phi1d` and `phi2d` and is held through the non-overlap.

| state | `phi1` | `phi1d` | `phi2` | `phi2d` | chopper |
| --- | --- | --- | --- | --- | --- |
| 1 | 1 | 0 | 0 | 0 | 2 |
| 2 | 1 | 1 | 0 | 0 | 1 |
| 3 | 0 | 1 | 0 | 0 | 1 |
| 4 | 0 | 0 | 0 | 0 | 1 |
| 5 | 0 | 0 | 1 | 0 | 1 |
| 6 | 0 | 0 | 1 | 1 | 2 |
| 7 | 0 | 0 | 0 | 1 | 2 |
| 8 | 0 | 0 | 0 | 0 | 2 |

V_o1 is read at the ends of states 2 and 6, the sampling edges, and the front end's output is their mean. Each C_FB half is reset to V_AGND on both plates whenever it is not in use. In the chosen connection the mass rises with `phi1d` and falls with `phi2d`, C_c moves the other way, and the plates swap between the summing nodes with `phi1` and `phi2`. In the rejected connection the fixed plates are driven in antiphase and the mass goes to the `outp` summing node in phase 1 and to the other in phase 2.

With the plan's values (C_S0 = 100 fF, 10 pF of wiring on each of the three sensor nodes, C_f = C_FB = 1 pF, C_c = 100 fF, V_R - V_AGND = 0.5 V) and 80 periods, the unit tests of `src/charge.rs` give the following. The figures are those that `cargo test --lib charge -- --nocapture` printed on 2026-12-20, or that its assertions hold to the digits given.

| case | result | expected |
| --- | --- | --- |
| chosen connection, dC = +50 fF and -50 fF | V_o1 = -100.000 mV and +100.000 mV, -dV_o1/d(dC) = 2.000 mV/fF | -4 (V_R - V_AGND) dC / C_FB, equation (7) |
| rejected connection, dC = +50 fF | 0.209 of the chosen connection | 0.23 by the review's closed form, 0.197 in its ideal-switch transient |
| chosen, no C_c, dC = +50 fF | V_o1 = -99.1 mV | |
| chosen, C_S1 = C_S2, wiring 10 pF on plate 1 and 11 pF on plate 2 | 0.0000 mV with C_c = 100 fF, -8.44 mV without | 3 uV and -8.4 mV in the review's ideal-switch transient |
| unchopped op-amp offset v_os | V_o1 = 41.40 v_os | (4 x 10.1 pF + C_FB) / C_FB = 41.4 by hand |
| chopped op-amp offset | mean V_o1 below 1e-6 v_os; +/-1.08 v_os at the sampling edges, 21.3 v_os at its peak in the period | cancels |

The review's closed form 1/(1 + 10.2/3.1) for the rejected connection leaves out the C_FB halves, which are reset to V_AGND before every use and so pull the summing nodes' common mode back each period. The model lies between that form and the review's transient.

Two results were not in the plan. Without C_c the gain is 0.9 % low, because the two plates differ by 2 dC and the fixed common-mode step of each edge then leaves a differential charge. With C_c = C_S0 the step is zero and so is the loss. With a chopped offset the output at the sampling edges moves by only about 1.08 v_os, not by the noise gain of about 12 that the plan expected. The plates arrive from the other summing node carrying the charge of the other chopper state, so in the 50 ns between `phi1` and `phi1d` the output jumps to about 21 v_os and then returns when the chopper changes state. A transient bench that averages over whole periods sees neither.
