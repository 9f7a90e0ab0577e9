Design review
=============

This table holds the faults found in the front-end plan, with the change made
to the plan for each. Rows 1 to 12 were found before design work started and
rows 13 to 15 by a second reading after the input pair was drawn. Row 16
was found by the op-amp's loop bench in step 3, and rows 17 to 19 by a third
reading that re-ran the loop bench and the noise model after steps 2 to 4.
Rows 20 to 24 were found in the work orders of step 5 before they were
issued. Row 25 was found while the front-end schematic was simulated in
step 5a. Row 31 was found by a scratch run of the offset bench's set-up
under mismatch before step 5c was started, and rows 32 to 34 while the
offset bench, the chopper fault and the characterisation runs of step 5c
were built. Rows 26 to 30 belong to the layouts of step 6 and are kept in
the plan's review until that step. The figures are the reviews' own, from hand calculation and
single-device ngspice runs, except where a row names a run of ours.

Row 4 is covered by the use case 3 test and its fault entry. Rows 2, 7, 9,
12 and 17 are covered in part by the sizing step and the op-amp's loop
bench, and rows 1, 3, 8 and 16 in part by the equation module, the charge
model and the noise model of step 4. Rows 1, 3, 5, 9, 12, 17, 18 and 22 are
covered in part by the transfer and supply benches of the front-end
schematic (step 5a), their tests and ``brusize charge-check``, and rows 6
and 24 in part by the CI budget note. Rows 16, 17, 20 and 25 are covered in
part by the resize of step 5b: the noise bench, the sizing's offset terms,
the pole rule at the crossings and the headroom check at the settled
summing-node level, with their tests. Rows 10, 11, 13 to 15, 19,
21, 23, 24 and 31 to 34 are covered in part by the offset and start-up
benches of step 5c, their tests, the chopper fault and the characterisation
runs. The bench and fault figures come from the
``signoff run`` of 2026-12-21 at commit 063e6cd on the schematic, apart from the chopper runs
of row 18 and the study runs that a row names. The front end has no layout yet, so no row is judged
after extraction. Later work that changes the architecture gets the same
review and adds its findings here.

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
     - The charge model of one period (``src/charge.rs``, ``doc/equations.md``)
       expects 2.000 mV/fF (``chosen_connection_gives_equation_7``) and
       holds the rejected connection between 0.19 and 0.25 of it
       (``rejected_connection_loses_most_of_the_packet``), where it gives
       0.209 against the review's 0.23 by hand and 0.197 in transient.
       ``wiring_mismatch_needs_the_compensation`` gives 0.0000 mV with C_c
       and -8.44 mV without for 10 pF and 11 pF of wiring, against 3 uV and
       -8.4 mV in the review's transient. On the front-end schematic the
       gain row reads 1.762 to 2.265 mV/fF at the six corners, and
       ``brusize charge-check`` holds the transfer run at tt_hot within 3 %
       of the model's gain and within 3 % of full scale at every point. The
       wiring case on the schematic is one of the characterisation runs of
       step 5c and does not exist yet.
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
       schematic reads -99.7 mV at C_S1 - C_S2 = +100 fF at tt_hot, and a
       stand-in of reversed sense reads -2 mV/fF
       (``exact_line_reads_its_gain``), which the gain row refuses.
       ``brusize charge-check`` fails unless V_o1 at the largest imbalance
       is negative in both the bench and the model
       (``a_log_of_reversed_sign_fails``), and
       ``phase_one_steers_sense_a_to_the_outp_side_while_the_mass_rises``
       holds the phase table in the netlist.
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
       The first fix voided the measure when that drift exceeded 0.05 % of
       full scale. Row 22 turned the drift into a figure of its own, so gain
       and linearity are never voided for drift.
     - The transfer and supply benches settle for 10 periods and average the
       next 2 (``src/bench/transient.rs``). The project rows
       ``transfer_drift`` and ``supply_drift`` hold their drift within
       0.05 % of full scale, and the schematic gives -0.0028 to +0.0054 %
       and -0.0054 to +0.0028 %. ``worst_drift_keeps_its_sign_in_either_order``
       holds the worst point's drift with its sign, and the three
       ``run_stopping_*`` tests in ``tests/transient_decks.rs`` hold that a
       run ending short of its last period prints no gain.
       ``a_gain_far_from_the_ic_settles_before_it_is_averaged`` starts a
       stand-in whose error halves every period from the ``.ic`` of
       2 mV/fF, and its true 1.52 and 2.52 mV/fF read within 0.1 %.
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
       The rate per period is measured on the schematic (row 24) and the
       time split is written from it.
     - The CI budget note (``doc/ci_budget.md``) gives the rate per
       simulated period on the front-end schematic, 0.64 to 0.90 s on one
       core, and the whole ``.ci/run`` of step 5a on a clean clone held to
       2 cores, 23.7 minutes. By those rates the 186 offset runs of step 5c
       would take it near 55 minutes, so step 5c must make the offset bench
       faster. The split of the hour is finished in step 5c and measured
       again after extraction in step 7.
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
       bench on the front-end schematic reads 26.7 to 55.5 uA, the most at
       ff_hot, and ``supply_current_is_the_larger_point`` holds that it
       reports the larger of its two points. The crossing run (step 8) does
       not exist yet.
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
     - The front-end schematic carries the ``rst`` switches on both summing
       nodes, both outputs and both sensor plates. The binding ``startup``
       row of ``signoff/frontend.toml`` needs a bench from 0 V at every
       corner and crossing, with the rules of row 21. The start-up bench
       (``benches/startup.sp``, step 5c) starts from 0 V at the six corners
       in ``signoff run`` and reads V_o1 at +100 fF after 50 periods under
       the ``startup_output`` row, so a loop latched differentially fails.
       Its runs of 2026-12-21 start at every corner (``doc/frontend.md``),
       and ``scripts/startup_crossings.sh`` runs it at the six crossings.
       The transfer and supply benches hold ``rst`` low and start from
       ``.ic``, so they cannot show the latch.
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
     - Row 33: on the pfet-only schematic a cut ahead of the local inverter
       stops both switches of the state and keeps the two halves alike, so
       the offset without mismatch stays at zero. The fault entry
       ``chopper_open_offset`` (step 5c) opens the branch to one switch
       instead and reads 179 to 296 mV. The ``lvs`` entry comes with the
       front-end layout in step 7.
   * - 12
     - ``.noise`` on the whole extracted front end runs at a DC point where
       gmin holds the CMFB node, the summing nodes and the plates near
       vdd/2, so the op-amp is analysed at a rail. A transient ``.ic`` on an
       inner net that the extraction renamed is dropped with only a warning.
     - Medium
     - The op-amp noise comes from ``.noise`` on the op-amp cell with the
       CMFB stand-in, and the capacitors come from the extracted front end.
       Every front-end bench that starts from ``.ic`` voids a point when a
       net that the ``.ic`` names reads back more than 1 mV off at t = 0, or
       when the output common mode over the first whole period is more than
       50 mV from V_AGND (row 22). signoff counts a row without its figure
       as not measured, so a void fails the row.
     - The loop bench runs ``.noise`` on the op-amp cell with the CMFB
       replaced by its DC equivalent, at a DC point whose output common mode
       it prints (within 18 mV of V_AGND at every corner). The transfer and
       supply benches carry both voids. ``misnamed_summing_node_on_the_ic_line_voids``
       and ``misnamed_summing_node_on_the_ic_line_and_readback_voids`` in
       ``tests/transient_decks.rs`` expect a void from a misnamed summing
       node, which ngspice drops with only a warning, and the start limit is
       held at 55 mV and 45 mV (``start_common_mode_past_its_limit_voids``,
       ``start_common_mode_inside_its_limit_passes``). The noise bench comes
       in step 5b and does not exist yet.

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
       runs its 180 samples in ``signoff run`` (step 5c): mean -/+ 3 sigma
       -2.70 to +2.13 mV at worst, at ss_cold, in the ``signoff sim`` of the offset bench of 2026-12-21 on the decks and netlists of commit 687806c.
       ``scripts/offset_characterisation.sh`` (2026-12-21, tt_hot) puts one
       sink 1 % off: 10.95 mV with the lower demodulator bypassed (5.49 mV
       for one sink half) and -0.005 mV with both, against the 11.6 and
       5.8 mV expected. The 5.6 % shortfall is the running chopper's, row
       34.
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
     - The start-up bench holds ``rst`` until 4 periods after a t_valid
       100 us after the 1 ms ramp, and voids when a bias line still moves
       5 mV after t_valid. ``signoff run`` judges it at the six corners, and
       ``scripts/startup_crossings.sh`` runs it at the crossings
       (``doc/frontend.md``).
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
     - The start-up bench ramps V_R and V_AGND with vdd, voids if either
       lies more than 0.3 V above vdd, and prints the current into each pin
       during the ramp: switching spikes of at most 75 uA from V_R and
       -101 uA from V_AGND, and 0.17 and 3.2 uA on average (runs of
       2026-12-21, ``doc/frontend.md``). The datasheet does not exist yet
       (``signoff/pending``).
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
       ``.noise`` at the chopping frequency. The input pair's gate area is
       chosen so that its 1/f density at 64 kHz lies at or below its thermal
       floor at every corner, which the review's single-device study puts at
       about 160 to 320 um^2 per device.
     - Found by a noise study of the loop bench in step 3. The noise model
       of step 4 carries the term from the loop bench's density at the odd
       harmonics of fs (``opamp_excess``). ``brusize noise`` on the schematic
       puts it at 83 to 90 aF, 1.0 to 1.3 times the sampled floor, and the
       total at 118.6 to 134.0 aF against the 150 aF row
       (``doc/noise.md``). In step 5b the pair became 24 fingers of 3.7 by
       3 um per device (266 um^2), whose 1/f density at 64 kHz lies below
       its thermal floor at every corner in the tables, and the sinks and
       folding sources got 4 um. The noise bench (``brusize noise-bench``)
       judges the ``noise`` row at all six corners in ``signoff run``:
       52.0 to 67.9 aF on the schematic, with 60.35 to 62.67 dB of dynamic
       range (``signoff run`` of 2026-12-21 at commit 063e6cd). ``scripts/noise_study.sh`` records the
       candidates, among them the 0.5 um pair at 114.0 to 131.9 aF. The
       six noise prediction rows of use case 4 are closed.
   * - 17
     - With V_AGND at 1.05 V the pfet switches get 1.05 V of V_SG, while
       their threshold at ss and -40 C is about -1.08 V. They conduct in
       subthreshold, at 12.9 kOhm for an input-chopper switch and 3.75 kOhm
       for a plate switch, and the resistance grows about 2.7 times for every
       50 mV less. The plate switch puts its pole only 8.7 times above the
       crossover and carries 5 degrees of the ss_cold phase margin. At ss,
       -40 C and 1.98 V the n-wells at vdd add 0.93 V of body bias, and the
       rule is not checked there.
     - Medium
     - The switch-pole rule also applies at the crossings of the
       specification's ranges. V_AGND is revisited once the larger input
       pair frees about 80 to 95 mV of V_GS at ss and -40 C, with V_R -
       V_AGND kept at 0.5 V and V_R below the lowest vdd.
     - In step 5b V_AGND moved to 1.10 V and V_R to 1.60 V, 20 mV below the
       lowest vdd. ``brusize size`` now sizes the switches in the loop for
       the pole rule at the crossings too and refuses a design that breaks
       it there; ``the_switch_pole_rule_holds_at_the_crossing_and_fails_just_past_it``
       holds the plate switches at ss, -40 C and 1.98 V and refuses them at
       a quarter less width. With the rule at the crossings, V_AGND = 1.05 V
       needs 34.0 um plate switches where 1.10 V needs 12.6 um (noise
       study of 2026-12-21 at commit 5d93826), and the 1.05 V candidate of
       ``scripts/noise_study.sh`` reads a nonlinearity of 0.048 % FS at
       ff_hot against 0.014 % at 1.10 V. The loop bench
       meets the ``phase_margin`` row at ss_cold with 97.2 degrees.
   * - 18
     - The chopper state is held by a NOR latch, whose two outputs are both
       low for a moment at every ``phi1d`` and ``phi2d`` edge. All four
       pfets of the input chopper then conduct and join the summing nodes,
       at the edge where the mass steps and a C_FB half is connected. The
       lower nfet chopper leaves the cascode sources floating at the same
       time. No small-signal bench can show the charge that this moves.
     - Medium
     - The input chopper takes the latch outputs through two inverters
       (``state1_b``, ``state2_b``), so it breaks before it makes. The
       demodulating choppers keep the latch outputs.
     - ``scripts/chopper_drive.sh`` runs three points of the transfer bench
       at tt_hot (0, +33.3 and +100 fF of C_S1 - C_S2). Its run of
       2026-12-21 gave V_o1 at +100 fF of -99.608 mV with the latch driving
       the input chopper directly, -99.686 mV with break before make and
       -99.720 mV with all three choppers held in state 1. The overlap cost
       0.11 % of gain and no linearity that the bench resolves.
       ``choppers_cross_in_state_two`` in ``tests/netlists.rs`` checks the
       inverted state lines. The benches
       set reltol 1e-4 after every reset. In the run of 2026-12-21 of
       ``scripts/tolerance_study.sh``, against reltol 1e-5 with 20 ns steps,
       this moves V_o1 at full scale by 5 to 44 uV and the nonlinearity by
       less than 0.005 % FS. An earlier run at the default reltol of 1e-3
       showed a false 0.13 % nonlinearity, which that study does not
       reproduce.
   * - 19
     - The first fix of row 6 ran the 30 mismatch samples at tt and 125 C
       only and left the other five corners out of CI. The specification
       holds every binding row at every corner, so the offset row was
       eased.
     - High
     - The locked offset row runs 30 fixed-seed samples at each of the six
       corners, 180 runs in all, as row 6 now states. The CI budget is
       closed by the speed of the offset bench and never by fewer samples or
       corners.
     - The offset row in ``signoff run`` with its 180 runs (step 5c), and
       the CI budget note (``doc/ci_budget.md``), which gives the time of an
       offset run at each corner and the split of a CI run on two cores.
   * - 20
     - The pfet cascodes lie behind the upper demodulating chopper. A
       threshold mismatch between them moves the cascode-source node that
       each fold node meets in both chopper states, so (g_ds1 + g_ds3)
       dV_T4 enters the branch with the same sign at both sampling edges.
       With g_ds1 = 0.72 uS, g_ds3 = 1.38 uS, gm1 = 110 uS and a sigma of
       5.1 to 8.9 mV for dV_T4, that is 0.10 to 0.17 mV at the input and 4
       to 7 mV sigma at the output, about 12 to 21 mV at mean plus 3 sigma
       against the 5 mV row. More fingers do not help, because the kit's
       mismatch model ignores ``m`` (m = 3 and m = 1 gave the same 6.29 mV
       sigma of V_GS).
     - High
     - The sizing predicts every offset term behind the choppers. It holds
       this one, and that of the nfet cascodes with the sinks, below
       0.02 mV at the input, with long pair and folding devices and more
       area per cascode finger (step 5b). A characterisation run puts 5 mV
       in series with one cascode gate. For the sizing before the resize the
       review expected 5 x 0.019 x 41.4 = 4 mV at the output; with the
       source's body effect (a share of about 0.82) the sizing's model and a
       DC run of the op-amp give about 3.2 mV.
     - ``src/sizing/offset.rs`` predicts the pfet-cascode, nfet-cascode and
       second-stage terms at every corner and crossing from the kit's
       mismatch (``scripts/mismatch_study.sh``: 8.13 and 8.20 mV um for an
       nfet and a pfet pair), and ``brusize size`` refuses any above
       0.02 mV. Its tests hold 5 mV on each gate against a DC ngspice run
       of the sizing before step 5b within 2 %. The sizing of step 5b gives at most 17.1 uV
       (the pfet cascode at ss, -40 C with low passives), with each pfet
       cascode one 2 um finger of about 50 um^2, the pair at 3 um and the folding sources at
       4 um. In step 5c the cascode run (5 mV on the gate of XM4A, tt_hot,
       2026-12-21) reads 1.64 mV at the output against the sizing's
       0.0327 mV at the input times 41.4, 1.35 mV. A DC run of the op-amp
       moves the input by 33.05 uV, within 1 % of the sizing, so the
       excess is in the multiplier with the choppers running, 49.6 (row
       34).
   * - 21
     - The start-up bench had been given the transient rules of the other
       benches, a start from the ``.ic`` of equation (7) and a void when the
       output common mode starts off. From 0 V supplies it voids at every
       corner. With the ``.ic`` honoured it starts settled, which hides the
       latch of row 10 and puts 1.05 V on p+ diffusions whose n-wells are
       at 0 V.
     - High
     - The start-up bench starts from 0 V without any ``.ic`` and voids when
       a node is above 10 mV at t = 0. It keeps the drift check and prints
       V_o1 at dC = +50 fF after its 50 periods.
     - The start-up bench of step 5c and its tests
       (``tests/startup_deck.rs``: a net at 9 and 11 mV at t = 0, a missing
       net, a reference 0.29 and 0.31 V above vdd, a bias line moving 4 and
       6 mV after t_valid). The ``startup``, ``startup_output`` and
       ``startup_drift`` rows judge it at the six corners.
   * - 22
     - Because ``.ic`` pins the named outputs at V_AGND in the DC point, a
       check of the output common mode at t = 0 can never fire, and an
       ``.ic`` dropped on an inner net passes unseen. The drift void also
       hides a planted fault. With C_FB halved, the integrator's pole moves
       from 0.5 to 2/3 of a period and the ``.ic`` of equation (7) starts
       100 mV off, so after 10 periods the last two averages still differ
       by about 0.4 mV, eight times the void limit. The fault then shows as
       a void instead of a gain outside its window.
     - Medium
     - Every bench that starts from ``.ic`` reads back at t = 0 each net
       that the ``.ic`` names, judges its start on the output common mode of
       the first whole period, and computes the ``.ic`` from the capacitors
       of the netlist it runs. The drift is printed as a figure of its own under a project
       row (row 5) and never voids gain or offset.
     - The transfer and supply benches with the tests of row 12, and
       ``missing_bias_line_prints_no_figures`` for a deck that cannot find
       the bias line from which the CMFB node starts. Their ``.ic`` uses the
       sized C_FB of the netlist (2 x 500.23 fF). The planted fault
       ``cfb_half`` (``tests/faults/cfb_half.patch``) halves both C_FB
       halves and reads 3.52 to 4.55 mV/fF at the six corners, a gain and
       not a void, and ``signoff run`` on 2026-12-21 reports it caught by
       the gain row. Its drift of up to 0.10 % of full scale lies past the
       drift limit as well. The offset bench takes the same rules in step
       5c.
   * - 23
     - A 1 mV source at the op-amp's input pin lies ahead of the input
       chopper and gives 41.4 mV in both chopper states, so the planned
       chopper check could not show that the chopper works. Bypassing the
       upper demodulator latches the loop, and bypassing the lower one with
       a folding source off shows nothing. The 60 mV expected there
       belonged to another case.
     - Medium
     - The offset source goes between the input chopper and the pair's
       gate, where it gives about 0 with the chopper running and 41.4 times
       with it frozen. A third run keeps the source at the pin and expects
       41.4 times in both states. For the current sources, one sink is set
       1 % off with the lower chopper bypassed, which gives about 11.6 mV
       (5.8 mV for one sink half) and a small fraction of that with both
       choppers.
     - ``scripts/offset_characterisation.sh`` (step 5c). At tt_hot on
       2026-12-21 the source behind the chopper reads +0.023 mV running and
       -41.58 mV frozen, within 0.44 % of the charge model's -41.40 mV. The
       source at the pin reads -41.58 mV frozen but -33.75 mV running, 18.5 %
       short of the 41.4 times that this row expected (row 34), and the
       characterisation row stays in ``signoff/pending``.
   * - 24
     - A fault entry with ``fails = "spec:offset"`` repeats the whole
       Monte Carlo of 180 runs. With the transfer, supply, start-up and
       ``cfb_half`` runs, one CI run then holds about 6,300 simulated
       periods, 10 to 68 minutes of benches on 2 cores at the 0.2 to 1.3 s
       a period of row 6. Model loading takes 0.47 s a run with the
       combined library, not 4.7 s.
     - Medium
     - Cutting one chopper state breaks the symmetry, so the offset fails
       without any mismatch and the chopper fault names
       ``spec:offset_systematic``. The offset without mismatch is the mean
       of the Monte Carlo row, so past 5 mV it fails that row too. The rate
       per period is measured on the schematic in step 5a.
     - The CI budget note (``doc/ci_budget.md``) gives the rate per
       simulated period on the front-end schematic and the split of the CI
       run of step 5c. The chopper fault against ``offset_systematic``
       exists since step 5c, with the cut of row 33, and its layout half
       comes in step 7.

   * - 25
     - Nothing holds the summing nodes' common mode but charge. The switches
       inject charge into it every phase and the cleared C_FB halves pull it
       back, so it settles about 12 periods after a start at V_AGND, 13.6 mV
       below V_AGND at ss_cold and 17.2 mV below at tt_hot. The sizing's
       headroom check of the input pair takes the inputs at V_AGND, so at
       ss_cold it overstates its 50 mV margin by 14 mV.
     - Low
     - The headroom check takes the pair's gates 20 mV below V_AGND, and
       the operating point of the sizing does the same. The start-up bench
       of step 5c shows the level after a start from 0 V.
     - Found in step 5a by a copy of the supply bench's balanced point run
       for 200 periods at ss_cold and tt_hot on 2026-12-21, outside CI.
       ``scripts/summing_node_cm.sh`` now makes that run at the six
       corners: on the sizing of step 5b the summing nodes settle between
       3.1 mV below and 0.05 mV above V_AGND (run of 2026-12-21 on the
       netlists of commit 063e6cd). The refusal of a short V_AGND names the 20 mV, and
       ``a_v_agnd_without_headroom_for_the_pair_is_refused_by_name`` checks
       that the printed need holds it.

   * - 31
     - A scratch offset deck (the supply bench's balanced point, V_o1 over
       periods 11 and 12) under mismatch with signoff's fixed seeds, on the
       schematic of commit 6305379. The first period's output common mode
       spreads with a sigma of 26 to 36 mV, because each sample's CMFB
       balance differs from its ``bias_p``, where the bench starts the CMFB
       node. The 50 mV first-period rule then voids 5 of 30 samples at
       tt_hot, and the offset row is not measured.
     - High
     - The offset bench starts the CMFB node and the outputs' common mode
       from each sample's own balance: a settling run in the same ngspice
       run, whose end state becomes the ``.ic`` of the measured run. The
       rule stays at 50 mV and must void no sample of the fixed seeds.
     - The offset bench of step 5c (``doc/frontend.md``). A first version
       with a settling run of 4 periods still voided 2 of 180 samples (a
       first-period common mode of -52.6 and -50.8 mV at ff_cold and ff_hot,
       whose balance lay near -25 mV). With 10 settling periods the
       ``signoff sim`` of the offset bench of 2026-12-21 on the decks and netlists of commit 687806c voids none, and the first-period common mode lies within
       -30.1 and +29.5 mV. ``tests/offset_deck.rs`` keeps a settled common
       mode of 55 mV as a void and 45 mV as a pass, and a CMFB balance 30 mV
       off ``bias_p`` that voids the supply deck and passes the offset deck.
   * - 32
     - Under mismatch, an operating point that holds both outputs and both
       summing nodes drives the op-amp's first-stage outputs to a rail,
       because the held input difference is not the sample's offset. The
       Miller capacitors then carry the wrong charge, and the first period of
       V_o1 lay 0.2 to 0.4 V off (tt_hot samples, 2026-12-21). A measured
       run carried on by the five nets of the plan began with this error
       again, drifted by up to 1.4 % FS after 8 periods, and two samples
       settled 0.34 and 2.45 mV from where 200 periods from a gentle start
       settle. Separately, ngspice's ``meas avg`` ends a window at the last
       time point inside it and divides by that shorter span, which on the
       chopper's ripple read single periods up to 0.12 mV off.
     - Medium
     - The offset bench also names both first-stage outputs in its ``.ic``:
       their mean in the opening ``op`` for the settling run, and the
       settling run's end state for the measured run. Every clocked bench
       integrates each window (``meas integ``) and divides by its length.
     - The ``signoff sim`` of the offset bench of 2026-12-21 on the decks and netlists of commit 687806c gives drifts of -0.0079 to +0.0091 % FS over all
       180 samples, where the first full run with ``meas avg`` gave up to
       0.12 %. ``a_ripple_at_the_clock_rate_averages_out`` in
       ``tests/offset_deck.rs`` reads a 10 mV square wave at the clock rate
       within 5 uV of its mean, where ``meas avg`` read it 0.16 mV off.
   * - 33
     - On the schematic without mismatch, a chopper cut that stops a whole
       state leaves both halves of the op-amp alike. ``phi1d`` tied low at
       the op-amp (every chopper frozen in state 2) reads -2.5e-8 mV, and
       the input of XIS1 tied low (both state-1 input switches off) reads
       6.5e-5 mV, at tt_hot on 2026-12-21. Such a fault fails the offset
       row only through the 180 runs of its Monte Carlo, not
       ``offset_systematic``.
     - Medium
     - ``tests/faults/chopper_open_offset.patch`` opens the state-1 branch
       from XIS1 to XCI1 alone and holds the cut gate at vdd, so that one
       half of the input loses its state-1 path.
     - The fault entry ``chopper_open_offset`` with ``fails =
       "spec:offset_systematic"``. The patched schematic reads 179 to
       296 mV at the six corners (``signoff sim`` of 2026-12-21).
   * - 34
     - With the choppers running, a source ahead of the input chopper or
       behind the demodulators does not reach V_o1 at the charge model's
       41.4 times. A 1 mV source at the op-amp's input pin reads -33.75 mV
       running and -41.58 mV frozen, the sink runs of row 13 reach 38.96
       times, and the cascode run of row 20 49.6 times (tt_hot, 2026-12-21).
       At each state change the chopper carries the charge of the pair's
       gates, about 1 pF each, from one input to the other while the inputs
       stand 1.49 mV apart, which a differential gate capacitance of 0.65 pF
       fits. The charge model's op-amp has no input capacitance.
     - Low
     - None yet. The offset row is judged on the front end itself, so its
       figure carries the effect. The sizing's 0.02 mV limit behind the
       choppers assumes 41.4 times, and at 49.6 times the largest term
       (17.1 uV) reaches the output as 20.5 uV would at 41.4.
     - ``scripts/offset_characterisation.sh`` and its record in
       ``doc/frontend.md``. The chopper characterisation row stays in
       ``signoff/pending`` with the pin figure. The gate-capacitance
       explanation has not been tested by a run that changes that
       capacitance.

No requirement is eased to close these findings. The narrowing of the
Monte Carlo to tt and 125 C in the first fix of row 6 eased the offset row
(row 19), and the locked specification now holds the 30 samples at every
corner.
