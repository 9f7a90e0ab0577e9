Design review
=============

This table holds the faults found in the front-end plan, with the change made
to the plan for each. Rows 1 to 12 were found before design work started and
rows 13 to 15 by a second reading after the input pair was drawn. Row 16
was found by the op-amp's loop bench in step 3. The figures
are the reviews' own, from hand calculation and single-device ngspice runs,
except where a row names a run of ours. Rows 2, 7, 9 and 12 are covered
in part by the sizing step and the op-amp's loop bench, rows 1, 3, 4, 8 and
16 in part by the equation module, the charge model and the noise model of
step 4, and the other rows by no test yet. Later work that changes
the architecture gets the same review and adds its findings here.

Equation numbers refer to Zhang and Chan, "A low-power switched-capacitor
capacitive transducer with high resolution", Section III. Step numbers refer
to the build order of the front-end plan, in which step 1 is the input pair
layout and its layout check.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 32 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A single sense node steered between the two inputs sends half of
       every packet into the input common mode, which nothing holds. The
       10 pF node carries it across and cancels most of the next packet.
       A charge model gives 0.23 of equation (7), so V_o1 is about -23 mV
       instead of -100 mV at dC = +50 fF.
     - High
     - The proof mass is excited and both fixed plates swap between the
       summing nodes every phase. Each edge then carries only differential
       signal charge and both inputs see the same load. Two compensation
       capacitors C_c remove most of the fixed common-mode packet.
     - The charge model of one period (``src/charge.rs``, ``doc/equations.md``).
       ``chosen_connection_gives_equation_7`` expects 2.000 mV/fF and
       ``rejected_connection_loses_most_of_the_packet`` holds the rejected
       connection between 0.19 and 0.25 of it. The model gives 0.209,
       between the review's closed form (0.23, without the reset C_FB
       halves) and its transient (0.197).
       ``wiring_mismatch_needs_the_compensation`` runs 10 pF and 11 pF of
       wiring and gives 0.0000 mV with C_c and -8.44 mV without, against
       3 uV and -8.4 mV in the review's transient. The gain row and the
       wiring case on the front-end schematic wait for step 5.
   * - 2
     - A passive SC CMFB (gain +1) acting on the first stage of a two-stage
       op-amp with two inversions makes the common-mode loop positive. A
       10 mV rise of the output common mode pushes the outputs further up
       until they latch at a rail. The differential loop bench cannot show
       this.
     - High
     - The SC CMFB acts on the second stage and the first stage has its own
       common-mode control. Every common-mode loop has one net inversion.
     - The ``cm_phase_margin`` row (at least 45 degrees) of the loop bench
       with the real CMFB capacitors, met on the schematic at all six
       corners with 130.8 degrees or more (``doc/opamp.md``). The planted
       fault ``cmfb_on_first_stage`` moves the CMFB onto the folding sources
       and must make that row fail, which it does at every corner. The test
       ``cmfb_drives_only_the_second_stage_loads`` in ``tests/netlists.rs``
       holds the connection in the netlist. The start-up bench (step 5)
       does not exist yet.
   * - 3
     - The clock table put the sense node on the + input in phase 1 while
       the excitation rose. V_o1 is then +100 mV at dC = +50 fF, the printed
       -dV_o1/d(dC) reads -2.0 mV/fF, and the gain row fails at every
       corner.
     - Medium
     - The phase table names each summing node by the output that its C_f
       returns to, and it states the expected sign of V_o1.
     - The charge model steps the phase table of the plan and expects
       V_o1 = -100 mV at dC = +50 fF and +100 mV at -50 fF
       (``chosen_connection_gives_equation_7`` in ``src/charge.rs``), so a
       phase table with the old sign fails there. The transfer bench on the
       front-end schematic, which must expect the same, is added in step 5.
   * - 4
     - Use case 3 only tries C_f = C_FB = 1 pF. A patch that puts C_f in
       place of C_FB in equation (7) then returns the same 0.475 %,
       0.958 % and 160 mV, and its fault entry can never fail.
     - High
     - The use case 3 test also runs C_f = 2 pF with C_FB = 1 pF (0.922 %,
       2.849 % and 160 mV, where the patch gives 80 mV) and C_f = 1 pF with
       C_FB = 2 pF (0.240 %, 0.360 % and 80 mV).
     - ``tests/usecase3.rs`` runs all three cases and the fault entry
       ``equation7`` (``tests/faults/equation7.patch``) runs it on a copy
       where equation (7) divides by C_f. ``signoff run`` on 2026-12-20
       reports the fault caught with 80 mV at C_f = 2 pF
       (``doc/equations.md``).
   * - 5
     - A transfer bench that starts from the ``.ic`` of equation (7) and
       averages the first 4 periods keeps about a quarter of the initial
       error. A true gain of 1.52 mV/fF reads 1.64 and one of 2.52 mV/fF
       reads 2.40, which stretches the 20 % window to about 26 %.
     - Medium
     - Every transient bench lets at least 10 periods pass before it
       averages and prints the drift between its last two period averages.
       It voids its measure when that drift exceeds 0.05 % of full scale.
     - The transfer bench and a test of the deck's settling rule, both
       added in step 5. Neither exists yet.
   * - 6
     - The CI budget does not close. Sixty offset samples of 24 periods make
       up 79 % of the bench work, and the offset and gain faults run them
       again. At 0.2 to 1.3 s per simulated period and 4.7 s of model
       loading per run, CI would take about 71 minutes on 2 cores.
     - High
     - The offset row runs its 30 fixed-seed mismatch samples at each of
       the six corners (180 runs). A first fix ran them at tt and 125 C
       only, which eased the row, and was withdrawn. The budget is closed by
       the speed of the offset bench instead. It averages 2 periods after
       settling, and each bench is one ngspice run with ``minutes`` set.
       The rate per period is measured at the first extraction and the time
       split is written from it.
     - The CI budget note (``doc/ci_budget.md``) built from the measured
       rate, and the CI run time on a 2-core machine. Neither exists yet.
       Both come with the whole front-end layout in step 7.
   * - 7
     - With V_AGND at 0.9 V every switch is nearly off at ss_cold (1 MOhm
       for a minimum gate). A minimum input chopper then puts a pole near
       4 MHz, inside the 4.5 MHz crossover, and the phase-margin row fails.
       The NMOS pair also needs 0.81 V of V_GS, which leaves 0.07 to 0.15 V
       for the tail.
     - High
     - V_AGND moves to 1.05 V and V_R to 1.55 V. Switches inside the loop
       are pfets sized to put their pole at least 8 times above the
       crossover at ss_cold, and their resistance enters the predicted
       phase margin. The sizing step computes the voltage stack of every
       branch at every corner.
     - ``brusize size``, which ``make`` runs, refuses a design whose stack
       leaves any device less than 50 mV above V_DSAT at any corner or
       crossing, or whose switches inside the loop put their pole below 8
       times the crossover at any corner of the specification. ``tests/sizing.rs``
       (``the_rejected_voltage_plan_is_refused_at_ss_cold``) sizes the plan at
       V_AGND = 0.9 V and expects a refusal at ss_cold. The limits are held by
       ``stack_just_short_fails`` and
       ``switch_pole_just_below_eight_times_fails`` in ``src/sizing/checks.rs``.
       The loop bench (``benches/loop.sp``) carries the input chopper, the
       plate switches and the C_FB switches at their sized widths, and the
       ``phase_margin`` row is met on the schematic at ss_cold with
       93.7 degrees and at every other corner with 87.7 degrees or more
       (``doc/opamp.md``). The row is judged after extraction only once the
       op-amp is laid out (step 6).
   * - 8
     - The first noise budget counted the kT/C of a steered node once per
       edge. The frozen charge leaves one integrator and lands in the
       other, so it counts twice. The op-amp term also used the wrong
       feedback factor. The budget came out 1.6 to 1.8 times too low.
     - Medium
     - The noise model counts each swapped plate in both integrators,
       evaluates every term at the corner temperature, and takes the op-amp
       term from the state that the plates leave. The budget for the chosen
       connection is now about 56 aF (62 aF at 125 C).
     - The noise model (``src/noise/mod.rs``, ``doc/noise.md``) counts each
       plate in both integrators (``plate_term_is_46_af_by_hand``, 45.75 aF
       at 27 C), takes every kT term at the corner temperature
       (``every_thermal_term_follows_the_corner_temperature``) and samples the
       op-amp noise with the closed-loop bandwidth of the plates-connected
       state, which the loop bench prints. A time-domain Monte Carlo of the
       sampled op-amp term, outside the repository, agreed with the model
       within 1 %. The 2048-period transient-noise study, with its ideal
       op-amp run for the kT/C term, is added in step 8.
   * - 9
     - With the gm-setting device of the constant-gm core at gm/ID = 8, the
       current needed for its gm rises 1.88 times at ff and 125 C, which
       takes a 45 uA design to about 85 uA. The crossing at ss, 125 C and
       low resistors is worse still, up to 1.7 times at gm/ID of 10 and
       more.
     - Low
     - The gm-setting device runs at gm/ID of 12 or more and the budget is
       40 uA at tt. The sizing step predicts the current at every corner and
       crossing and refuses a design above 72 uA.
     - ``brusize size`` predicts the current at every corner and crossing and
       refuses a design above 72 uA, or above 40 uA at tt and 27 C.
       ``tests/sizing.rs``
       (``supply_current_holds_at_every_corner_and_crossing``) holds the
       sized plan to both and to the gm-setting device's gm/ID of 12 or more,
       and ``current_just_past_the_limit_fails`` in ``src/sizing/checks.rs``
       holds the limits. The bias core now runs at gm/ID 18. Its predicted
       current rises 1.51 times from tt and 27 C to ff and 125 C, and the
       whole op-amp from 34.4 uA to 52.0 uA (``doc/sizing.md``). The supply
       row at ff_hot (step 5) and the crossing run (step 8) do not exist yet.
   * - 10
     - At power-up with every node at 0 V the summing nodes have no DC
       path. The reset C_FB halves pull them toward the low outputs, and
       they settle near 0.11 V with the input pair off and the loop latched.
       Benches that start from a DC point hide this, because ngspice holds
       such nodes near vdd/2.
     - High
     - A ``rst`` pin holds the summing nodes, sensor plates and outputs at
       V_AGND for at least 4 periods after power-up. The next release
       generates ``rst`` on chip.
     - A start-up bench from 0 V at every corner and crossing, as a binding
       row of the project. It does not exist yet. The bench is added in
       step 5 and its crossing runs in step 8.
   * - 11
     - If a chopper state is a transmission gate whose complement is made
       locally, opening one clock net leaves that state conducting through
       its other half. The offset stays inside 5 mV and the fault entry
       catches nothing.
     - Medium
     - The patch opens one state's clock ahead of its local inverter, so
       the state never conducts. With pfet-only switches in the loop this is
       the natural cut. The schematic must show the offset moving well past
       5 mV before the entry is added.
     - The two chopper fault entries (``lvs`` and ``spec:offset``), added
       with the front-end layout in step 7. Neither exists yet.
   * - 12
     - ``.noise`` on the whole extracted front end runs at a DC point where
       gmin holds the CMFB node, the summing nodes and the plates near
       vdd/2, so the op-amp is analysed at a rail. A transient ``.ic`` on an
       inner net that the extraction renamed is dropped with only a warning.
     - Medium
     - The op-amp noise comes from ``.noise`` on the op-amp cell with the
       CMFB stand-in, and the capacitors come from the extracted front end.
       Every front-end bench voids its measure when the output common mode
       at its start is more than 50 mV from V_AGND.
     - The loop bench runs ``.noise`` on the op-amp cell with the CMFB
       replaced by its DC equivalent, at a DC point whose output common mode
       it prints (within 18 mV of V_AGND at every corner). The noise bench,
       the void measure, and a test that feeds a bench a deck with a
       misnamed ``.ic`` and expects a void measure are added in step 5 and
       do not exist yet.

   * - 13
     - A single demodulating chopper at one pair of cascode sources leaves
       the current sources beyond the other cascodes behind it. Their
       mismatch then has the same sign at both sampling edges, and the plate
       steering multiplies it by about 40. At gm/ID = 20, 0.1 % of mismatch
       is 0.05 mV at the input and 2 mV at the output, 6 mV at 3 sigma
       against the 5 mV row. 1 % gives 60 mV. Only the front-end Monte Carlo
       would show it.
     - High
     - The demodulating chopper is split. One half sits at the pfet cascode
       sources and one at the nfet cascode sources, so every first-stage
       current source lies ahead of a chopper. What remains behind both (the
       cascodes and the second stage) is budgeted at 40 times its
       input-referred offset.
     - The sizing step sizes both halves (``doc/sizing.md``). The offset row
       with its Monte Carlo, and a schematic run with one current source
       1 % off, once with both halves and once with one, come with the front
       end in step 5. Neither exists yet (``signoff/pending``).
   * - 14
     - ``rst`` was held for 4 periods counted from the start of the supply
       ramp. A 1 ms ramp then releases it at a vdd of about 0.11 V, before
       the bias and op-amp work, and the rest of the ramp can latch the
       loop. A start-up bench with a ramp shorter than 62.5 us would pass.
     - High
     - ``rst`` is held until at least 4 clocked periods after vdd, V_AGND,
       V_R and the bias are valid. The start-up row ramps the supply over
       1 ms under that rule, and the next release's power-on reset follows
       it.
     - The start-up row of ``signoff/frontend.toml`` states the rule. Its
       bench comes with the front end in step 5 and its crossing runs in
       step 8. Neither exists yet (``signoff/pending``).
   * - 15
     - V_R and V_AGND come from outside and do not follow vdd, but reach p+
       diffusions in n-wells at vdd. If they rise first the junctions
       conduct, the references feed the supply rail and inject into the
       substrate. ``scripts/reference_before_vdd.sh`` (run on 2026-12-20)
       puts V_R at 1.55 V on one 5/0.15 um pfet switch with vdd at 0 V: it
       passes 7.4 mA into the well at 27 C and 8.8 mA at 125 C. 1 uA flows
       at 0.67 V and 0.44 V, and at 0.3 V it is 31 pA and 49 nA.
     - Medium
     - The datasheet states that V_R and V_AGND stay below vdd + 0.3 V at
       all times, ramps included. The start-up bench ramps the references no
       earlier than vdd and prints the current into ``v_r`` and ``v_agnd``
       during the ramp.
     - The start-up row of ``signoff/frontend.toml`` states the sequence.
       The bench's reference-pin currents and the datasheet do not exist
       yet (``signoff/pending``).
   * - 16
     - The noise budget takes the chopped op-amp noise at low frequency as
       below 1 aF, as if the chopper cleared the input pair's 1/f noise.
       The loop bench's ``.noise`` on the op-amp schematic puts the 1/f
       corner of the 0.5 um pair near 1 MHz (``doc/opamp.md``). At the
       64 kHz chopping frequency the 1/f density is 120 to 128 nV/rtHz
       against 25 to 39 nV/rtHz of thermal noise, and chopping folds about
       0.92 times that density back into the signal band.
     - Medium
     - The noise model carries the folded 1/f term, taken from the op-amp's
       ``.noise`` at the chopping frequency, and the input pair's length and
       area are sized against the noise row with that term included.
     - Found by a noise study of the loop bench in step 3. The noise model
       of step 4 carries the term from the loop bench's density at the odd
       harmonics of fs (``opamp_excess``). ``brusize noise`` on the schematic
       puts it at 83 to 90 aF, 1.0 to 1.3 times the sampled floor, and the
       total at 118.6 to 134.0 aF against the 150 aF row
       (``doc/noise.md``). The input pair has not been resized, and the noise
       bench (step 5) does not exist yet.

No requirement is eased to close these findings. The narrowing of the
Monte Carlo to tt and 125 C in the first fix of row 6 eased the offset row,
and the locked specification now holds the 30 samples at every corner.
