Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the
locked rows, and who worked concrete cases through it. A second reading of the plan found five more cases
(R1 to R5). The first cut was then reviewed on its schematic (FC1 to FC5), the revised plan once more
(RV1 to RV5), and the signed-off converter last (SR1, SR2 and SM1 to SM3). Each case below held for the design as it was when it was found. The last column names the test
or run that covers it now; figures name their run and say schematic or extracted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - A PMOS-input StrongARM resets its outputs low, so a NAND latch forces q and qb high in every reset
       and the word reads 11111111 where the logic samples it.
     - Fails the function rows
     - NMOS-input StrongARM that precharges high, so the NAND latch holds q through reset.
     - Row ``comparator_holds`` (comp bench, every corner): no cycle in which q or qb moves between the
       decision and the next rising edge, after decisions of 1 mV and 500 mV of both signs. The conv bench
       also reads the word at the falling edge.
   * - DR2
     - At ss, 1.62 V, -20 C and 400 mV the high-side transconductor device and a PMOS comparator pair run
       out of headroom.
     - Fails function and boundary rows at ss_cold
     - Folded-cascode transconductor into NMOS diodes, NMOS array with loads to VDD, NMOS comparator.
     - Row ``headroom`` (headroom bench, ss_cold, static 400 mV at 0 and 90 deg): the margin of every
       device of the headroom table, least of them printed as ``margin_min_mv``.
   * - DR3
     - PMOS units at 1% need 165 um2, the gate line then has a 330 ns time constant, and the budget left out
       the trim transfer and the loads, reaching 12.6 deg.
     - Fails boundary_error_mismatch
     - NMOS units of 1.5/8 um (12 um2) at 0.5 uA, a gate-line pole near 6 MHz, and the budget of 4.4 deg.
     - Array bench (every corner): angle error and ``pole_mhz``; rows ``boundary_error_mismatch`` and
       ``boundary_error_stretch`` over six samples at each corner.
   * - DR4
     - A trip-point search over +-3 deg finds no flip for a comparator beyond 3 deg and voids the run.
     - Fails boundary_error_mismatch
     - Bisection from operating points in +-3 deg, widening to +-12 deg on the same grid where the narrow
       window holds no flip, and a non-zero exit naming the comparator when the ends of the widest agree.
     - ``make review-offset`` plants 20 mV (4.8 deg) on comparator 3 in a copy of the project and runs the
       conv bench there. Unit tests ``test_trip_search_with_no_flip_names_the_comparator``,
       ``test_flip_beyond_three_degrees_is_found``, ``test_narrow_window_widens_where_it_holds_no_flip`` and
       ``test_no_flip_in_the_widest_window_names_the_comparator``.
   * - DR5
     - A 5-bit DAC step of 2.4 mV, a tone near 1/8 of the clock and a short range at the low-step corner
       leave more than 2 mV after trim.
     - Fails residual_offset
     - Step held at 2.21 mV and flat (FC1, RV1), own offset at the sign comparators 2.35 to 2.54 mV sigma (30 samples a corner), and
       the tone chosen from a scan of count error: 968.4 kHz (0.12105 of the clock), 0.38 mV of count error.
     - Rows ``residual_offset`` and ``residual_offset_amplitudes`` (trim bench, every corner): calibrations in
       Verilator with the model of the corner, its DAC table and own offsets from the transistors, over +-20 mV
       injected, +-3 sigma of own offset, three tones and three start phases at 150 mV, with 250 and 400 mV
       and the tone's +-5 Hz tolerance in 1 Hz steps among the cases (SR1). ``make tone-scan`` records the
       count error against tone frequency.
   * - DR6
     - A first window 16 cycles after reset counts 64 samples of stuck d0 and d4 and leaves 7.9 mV.
     - Fails residual_offset in the product
     - A hold-off of 2048 cycles after reset.
     - Logic bench test ``sign_comparators_stuck_after_reset``: d0 and d4 held at 11, 00 and 10 for the
       first 80 cycles (10 us) give the same codes as the clean start. Row ``logic_bench``: 0 failures, and
       ``calibration_time`` 2.578 ms (CI run of commit 71259c0).
   * - DR7
     - A settle time counted from 90% of a 1 ms ramp measures line regulation, and a strong-inversion
       beta multiplier with K = 4 has -3.5 to -2.8 dB of loop gain.
     - Fails bias_startup and bias_loop_stability
     - Time from the end of the ramp, weak-inversion core, wide-swing cascoded mirror.
     - Startup bench (1 us and 1 ms ramps) and bias bench (loop broken at the gate of M2, AC, and a DC
       supply sweep), every corner.
   * - DR8
     - About 20 CPU-minutes a conv session put CI far over its time.
     - Fails the CI time
     - Bisection from operating points, no trip points where no boundary figure is printed, 6 samples a
       corner.
     - The conv bench prints ``cpu_s_per_cycle`` and ``session_cpu_s``; the figures and CI's wall time are
       in the run-time notes. The budget, revised to 1.0 s a cycle (FC5), was met at tt in two CI runs
       (0.92 and 0.87 s) and missed in the next two (1.26 and 1.27 s, commits 81efa45 and d13d917). With the
       encoder co-simulated in the tone (W5) the tt session took 1.26 s and the others 1.06 to 1.61 s (CI run
       of commit a9fe081). On a machine of the same kind that runs it about 1.7 times slower, ``.ci/run`` took
       114.7 minutes and 807 CPU-minutes at commit 663c04c and 63.3 minutes and 467 CPU-minutes at commit
       54074ae, the tt tone 2.105 and 1.935 s a cycle (run-time notes). Seconds do not carry between machines,
       so the budget is taken as a ratio, 0.794 of commit a9fe081's tt tone, and measured side by side on one
       machine: commit a4bb968 took 0.528 of it (0.324 against 0.614 s, run-time notes), and the open item
       ``conv_cpu_budget`` is closed.
   * - DR9
     - The input network, gate lines and node poles turn the phase by about 15 deg, so codes compared with
       the raw input phase are a sector off.
     - Fails the function rows
     - code_faults compares with the input phase less the common rotation of the 16 boundaries.
     - Unit tests ``test_known_rotation_is_removed``, ``test_rotation_across_zero_is_removed`` and
       ``test_rotated_quantizer_gives_four_bits_once_rotation_is_removed``; the conv bench prints
       ``rotation_deg``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The plan gave no sign for the trim, so transistors whose higher code lowers I would pass benches that
       each assume their own sign, and the calibration would run to the wrong rail on silicon.
     - Fails residual_offset in the product
     - A higher code raises I and Q: each DAC bit steers its units to the positive gate line when high.
       The conv bench searches with the calibration's own rule on d4 and d0 (``tanphi.search``), not a
       search of its own.
     - Row ``trim_polarity``: no trim code ends on a rail with no input offset. Unit tests
       ``test_trim_rule_cancels_an_offset`` and ``test_trim_rule_reads_the_sign_comparators``. The model
       and trim benches take the DAC's signed step table from the transistors at each corner.
   * - R2
     - The beta multiplier can rest at zero current, and a settle time measured to its final value passes
       a bias that never started.
     - Dead part at power-up
     - The startup bench also compares the current after each ramp with the conducting operating point of
       that corner, and checks that point itself.
     - Rows ``bias_started`` (within 10%) and ``bias_reference`` (at least 2.5 uA), every corner. The
       converter sessions stop with an error when the projection nodes sit at VDD.
   * - R3
     - The DAC unit is PTAT, so a code found at -20 C is 20% too large at 35 C and adds 4.3 mV.
     - Fails residual_offset over temperature
     - A temperature-flat unit from a PTAT and a CTAT current over matching res_high_po (FC1).
     - Rows ``trim_step`` and ``trim_step_temperature``: 2.21 mV at every corner and at -20 and 85 C, and
       0.02 to 0.08% of drift (dac bench). The trim bench must still judge each code at the opposite
       temperature extreme (RV2).
   * - R4
     - The ripple figure, built from projections sampled at the clock edge and trip points at steady supply
       levels, can't see a supply edge that arrives during a decision.
     - Hides a ripple_shift miss
     - The ripple bench bisects each comparator's flip from its own output with a rising and a falling
       1 ns, 30 mV supply edge centred on the comparators' clock edge, and at both steady levels.
     - Row ``ripple_shift`` (every corner): the worst shift from the clean flip over the eight comparators
       and four cases.
   * - R5
     - The agreement row compares the model with nominal transistors, so a model that drops offsets agrees
       within 1.5 deg.
     - Hides a model error
     - Every conv session at 150 mV, nominal and mismatch alike, feeds the model with five operating points of
       its own circuit at its trim codes (gains, weights, offsets) and its own trip points, and prints
       ``agree_deg``. A project row holds the mismatch sessions to the same 1.5 deg. The session does not
       exit non-zero past 1.5 deg, because that would void its other figures; the row fails instead.
     - Rows ``model_agreement`` (nominal) and ``model_agreement_mismatch`` (six samples a corner): 0.002 to 0.021 deg nominal and at most 0.171 deg over the 18 samples (ss_cold, sample 6) in the CI run of commit a9fe081; the largest difference of any one boundary is 0.22 deg.
       conv also prints ``agree_each_deg``, the largest difference of any one boundary.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - FC1
     - The trim step was PTAT (1.66 to 2.28 mV from -20 to 85 C) and spread 1.54 to 1.85 mV over samples, so
       its reach at ss_cold (26.2 mV, 24.2 mV in one sample) missed the 29 mV that 20 mV injected and three
       sigma of the own offset need. The dac deck hid it by dividing by a fixed 33 kOhm.
     - Fails residual_offset
     - A Banba reference (tanphi_ref: the kit's vertical PNPs, res_high_po at the width of R_s, an OTA loop)
       gives each DAC a temperature-flat current, the DAC units are NMOS sinks of three 1/20 um devices in
       series, and the transconductor's tails, folding sources and pair are longer. Own offset at the sign
       comparators, comparators included, fell from 3.0 to 2.35 to 2.54 mV sigma (30 samples a corner, CI run of commit a9fe081).
     - The ``dac`` bench (whole core, every corner, 30 samples): the step of every bit from operating points,
       divided by the gain from the input to P4 and P0 measured in the same circuit, and the trip points of
       comparators 0 and 4. Rows ``trim_reach_i_pos``, ``_i_neg``, ``_q_pos``, ``_q_neg`` (mean less 3 sigma of
       reach less 20 mV less the signed own offset, at least 0), ``trim_step_max_i`` and ``_q`` (mean plus 3
       sigma at most 2.8 mV), ``trim_step_spread_i`` and ``_q`` (sigma over mean at most 1%).
   * - FC2
     - The startup bench loaded each bias line with 1 pF, against about 24 pF on the tail gates and 11 pF on
       the folding gates in the core, so it read 0.45 us where the core took 1.85 us.
     - Row measured at the wrong load
     - The startup bench runs the bias and the trim reference with the real transconductors, DACs and array
       as loads.
     - Rows ``bias_startup``, ``bias_started``, ``ref_startup`` and ``ref_started`` (startup bench, 1 us and
       1 ms ramps, every corner).
   * - FC3
     - P0 and P4 carry 13 active units and P2 and P6 carry 18, so the comparators sit at two common modes
       (1.135 and 0.953 V at ss_cold) while the comp bench ran one comparator at 1.1 V.
     - Comparator rows taken at one level
     - The comp bench first reads every projection node's level from the core's operating point at the
       corner, then runs all eight comparators, each at its own node's level.
     - Rows ``comparator_holds`` and ``comparator_decides`` (comp bench, every corner).
   * - FC4
     - Supply edges were placed only at the clock edge, while the gate lines settle for about a cycle
       (27 ns time constant at ss_cold).
     - ripple_shift may read low
     - The ripple bench runs one session for each pair of comparators (k and k + 4), and each session also
       sweeps a rising and a falling edge to 7 positions from 1 ns after to 125 ns before the decision: in
       the regeneration, on the clock edge, through the nodes' and the gate lines' settling (2, 8 and 27 ns)
       from latches held high, and on the reset edge and the earlier decision (62.5 and 125 ns) a period
       after an earlier decision. Between these points the shift was flat to 0.05 deg at every corner.
     - Rows ``ripple_shift`` (locked, pair 0) and ``ripple_shift_pairs`` (pairs 1 to 3), every corner.
   * - FC5
     - A conv session cost 9 to 32 CPU-minutes and CI took 59 minutes on 8 cores.
     - Threatens the CI limit
     - Units in parallel are one instance each with mult equal to the count, and the tone's step is capped
       at 5 ns.
     - conv prints ``cpu_s_per_cycle``: 0.43 s a cycle at tt on the schematic (2.13 s before), 0.91 s on the
       extracted array (``signoff sim signoff/tanphi.toml conv --corner tt``). The run-time notes record CI's
       wall time.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV1
     - A step window of 1.9 to 2.3 mV reaches only 29.45 mV at its low end, and a 30-sample set with 1% of
       step spread then fails the reach with probability 0.85.
     - The reach row fails at ss_cold
     - The step is held at 2.21 mV (2.0 to 2.4 mV window) at every corner and temperature, with under 1%
       sigma of spread, so the reach is about 34 mV.
     - Rows ``trim_step`` (every corner), ``trim_step_temperature`` (every corner at -20 and 85 C), the
       spread, largest-step and reach rows of FC1.
   * - RV2
     - A code calibrated at one temperature extreme and judged at the other keeps 29 mV times the step's
       drift, which 2 mV allows only below about 0.7%.
     - A cross-temperature row at 2 mV would fail by design
     - The drift is recorded at fixed process and supply, and held by a stretch row. The trim bench's
       residual_drift_mv comes with the trim bench.
     - The dac bench prints ``step_drift_pct`` (-20 to 85 C at the corner's process and supply); stretch row
       ``trim_step_drift`` (0.7%). The trim bench judges every calibrated code with the DAC table and own
       offsets of the opposite temperature extreme and prints ``residual_drift_mv``, held by the stretch row
       ``residual_drift`` (2 mV): 1.51, 1.52 and 1.69 mV at tt, ss_cold and ff_hot (CI run of commit a9fe081).
   * - RV3
     - With code_faults judged on the encoder's code, its bubble repair hides a stuck comparator.
     - Weakens the function rows
     - Invalid words still count from d[7:0], sector errors from code[3:0], and encoder mismatches are
       printed apart.
     - conv prints ``code_faults`` (invalid words from d[7:0], sector errors from the encoder's code[3:0] read
       at the falling edge after the register takes it) and ``encoder_mismatches``. Unit test
       ``test_a_stuck_comparator_in_a_recorded_stream_is_counted`` holds d3 high in a recorded stream and
       sees every invalid word counted although the encoder's codes stay within a sector.
   * - RV4
     - Each analysis in a session with d_cosim calls vvp_init again, which libvvp leaves undefined.
     - Crash or undefined state once the encoder is in conv
     - The deck with d_cosim is loaded only for the tone.
     - conv loads tanphi_digital through d_cosim for the tone alone, with no operating point after the load,
       and only in the nominal sessions, whose function rows judge codes; the mismatch sessions are judged
       on boundaries, power and agreement, which the logic does not touch.
       In the CI run of commit a9fe081 every one of the 24 conv sessions (three corners, 150 and 400 mV, six
       samples a corner) ran with the encoder in: 0 code faults and 0 encoder mismatches in each. In the CI run
       of commit 54074ae the six nominal sessions did, with the same counts, and the 18 mismatch sessions gave
       0 code faults from d[7:0] alone (``logic_in_tone`` 0).
   * - RV5
     - The extracted array keeps every unit, a merged extraction would give a share one unit's mismatch, and
       the FC1 sample rows and a swept ripple bring CI near its limit.
     - Wrong mismatch, or CI near its limit
     - The converter sessions simulate Magic's extraction of the drawn blocks with the transistors that sit
       exactly in parallel (one model, size, gate and body, the same two nets at drain and source; for the
       reference's PNPs the same three nets) as one instance each, carrying mult and m equal to their count,
       so the kit scales their mismatch as one device of that multiplicity and their junctions add up (W6).
       The FC1 rows come from about seven operating points and two short bisections a sample, and ripple is
       split into four sessions a corner.
     - The dac bench takes 21 to 45 CPU-seconds a run (CI runs of commits 9e79c53 and 44188e8). The run-time notes record CI's wall time and
       ``cpu_s_per_cycle`` on the extracted blocks. Unit tests ``test_parallel_transistors_become_one_instance_with_their_count``
       and ``test_other_sizes_models_and_expressions_stay_apart``. The tt session at 150 mV on the
       extracted array gave the same trip points and boundaries with and without the merge (``signoff sim``,
       commit 759efb6).

Findings of this work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - Static runs decided straight from an operating point that leaves every NAND latch metastable, so every
       nominal trip point read -0.46 to -0.87 mV at tt.
     - Biases trip points, trim search and own offset by about 0.7 mV
     - The converter sessions' trim search and trip points read the second of two decisions, and the dac
       bench starts its runs from latches that its nodesets put at a rail.
     - conv at tt (``signoff sim signoff/tanphi.toml conv --corner tt --schematic``): nominal trip points
       within 0.1 mV of zero.
   * - W2
     - The reference loop bench took the phase at low frequency as its zero, so a loop with its OTA inputs
       swapped read 247.6 deg of phase margin and passed.
     - Hides an unstable reference
     - A loop whose low-frequency phase lies beyond 90 deg is taken 360 deg lower, so it reads negative.
     - Unit test ``test_positive_feedback_reads_negative_margins``. With the OTA inputs swapped (``signoff sim``
       on a patched copy of commit 44188e8) the ref_loop bench reads -112 deg at tt, and at ss_cold and
       ff_hot, where the OTA has latched and the loop gain is -23 and -27 dB, it stops with no unity crossing. The planted fault ``reference_ota_inputs_swapped`` is caught by row
       ``ref_started`` (startup bench): after the 1 ms ramp the reference ends 88 to 96% away from its operating
       point at every corner, while after the 1 us ramp it still reaches it (CI run of commit 44188e8).
       With the reference drawn, the same slip is planted in its layout (crossed gate lines of the OTA pair),
       and ``ref_started`` reads 91 to 2618% (``signoff run --only faults``, commit b18cff7).
   * - W3
     - At 1.62 V and 85 C the 18-unit nodes drop with the PTAT array current and sit at 0.81 to 0.82 V,
       below the 0.9 V of the headroom table.
     - Comparator margin at a crossing of the ranges
     - Fixed in the bench, not the circuit, because the 0.9 V was a stand-in taken at -20 C. The headroom
       bench measures a comparator integrating at the lowest node common mode: the pair's vgs - vth and
       vds - vdsat and the tail's vgs - vth halfway through integration. The pair keeps 42.8 mV of overdrive
       at ss, 1.62 V, 85 C and 54.2 mV at ff, 1.62 V, 85 C.
     - Row ``headroom`` (ss_cold). ``make crossed`` at commit b58d3a2 meets every row at every crossing, and
       ``make review-headroom`` (P2 and P6 pulled to 591 mV) reads -45.2 mV, so the row misses there.
   * - W4
     - The first trim bench took 0.3 mV rms of input noise, but ``.noise`` of the whole core gives 0.50 to
       0.61 mV rms input-referred, mostly from the transconductors' tails and gate-line diodes and the array
       units.
     - The residual was judged with the wrong noise
     - The trim bench takes 0.65 mV, the model bench's largest estimate rounded up. The residual fell, because
       noise spreads the counted phases.
     - Trim bench at tt: 1.81 mV with 0.3 mV of noise, 1.46 mV with 0.65 mV (``signoff sim``, commit
       257e349).
   * - W5
     - Any XSPICE device in the tone's circuit makes ngspice drop trtol to 1 for the whole circuit, so the
       encoder's co-simulation doubled the tone's CPU.
     - CI time
     - ``set xtrtol=7`` before the tone keeps its own tolerance. The co-simulation still costs about 60% a
       time point.
     - conv at tt (``signoff sim``): 0.83 s a cycle without the logic, 1.56 s with it at trtol 1, 1.33 s with
       xtrtol. Open item ``conv_cpu_budget``, closed at commit a4bb968 (DR8).
   * - W6
     - The extracted array's 72 ring dummies, each with all four terminals on VSS, were evaluated at every
       time point of every converter session, 10% of the converter's devices.
     - CI time
     - Each dummy stood in as a subcircuit with no transistor that made the same four mismatch draws as the
       kit's NMOS, so every other device kept its draw. A first cut that dropped the dummies re-drew every
       mismatch sample (failure notes). The drawn comparator and trim reference add dummies of other models
       (62 idle lvt PMOS in the reference), for which no such stand-in was fitted, so the stand-ins gave way
       to the merge of exactly parallel transistors (RV5): the ring dummies are one instance of mult 72, and
       each array share, pair and mirror group one instance. That merge draws new mismatch samples.
     - The stand-ins' tests were replaced by the merge's (RV5). conv at tt, 150 mV, on the extracted array
       (``signoff sim``, commit 759efb6): the same trip points and boundaries, 0.01 uW more power, and 0.314 s
       of CPU a tone cycle against 0.561 s. Every session still stops if the reloaded circuit moves a
       projection node by over 0.1 mV.
   * - W7
     - ngspice lowers the case of the netlist line that names the logic's compiled image, so a project under
       a path with capitals ran the tone without the logic and counted 208 code faults at tt.
     - A misleading failure of the function rows
     - The conv session stops with that reason before it loads the logic.
     - Unit test ``test_a_path_with_capitals_stops_before_the_logic_is_built``.
   * - W8
     - The planted transconductor fault was caught by the model bench's ENOB, which reran the whole model bench
       at every corner (24 CPU-minutes in the faults' phase).
     - CI time
     - The gm bench prints the transconductor's input offset and row ``gm_offset`` holds it to 1 mV; the same
       fault now fails that row on the transconductor alone.
     - Row ``gm_offset`` (every corner) and the planted fault ``gm_folding_resistor_strip_missing``: 65.6,
       57.2 and 76.9 mV at tt, ss_cold and ff_hot (``signoff sim`` on the patched copy).

Review of the signed-off converter
----------------------------------

After both configurations signed off, the landed netlists, benches, layout script, logic and documents were
read again, and the calibration was run in Icarus around the phase model in a copy. Two cases were serious
(SR1, SR2), and three minor points (SM1 to SM3) each came with a run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - SR1
     - The datasheet allowed a calibration tone of 150 mV or more, but the trim bench ran 150 mV alone. A count
       of 2048 samples is worth A pi / 2048 of input offset, 0.61 mV at 400 mV, and at 400 mV 4 of 84
       calibrations left more than 2 mV (worst 2.26 mV).
     - Fails residual_offset on a tone the datasheet allows
     - Each window counts whole tone periods on its own path's sign bit, from one rising edge to another: 248
       periods for bits 4 to 2, 496 for bits 1 and 0 and the neighbour, with a cycle limit so that no tone
       cannot hang the search. Near simple fractions of the clock the sampled phases form a comb that no window
       resolves (23/190 of the clock, 21 Hz above the tone, left 3.11 to 4.83 mV at 400 mV), so the datasheet
       holds the tone to 968.4 kHz +-5 Hz from the clock's crystal, 150 to 400 mV.
     - Rows ``residual_offset`` (150 mV) and ``residual_offset_amplitudes`` (250 and 400 mV), trim bench at
       every corner, with the tone swept over +-5 Hz in 1 Hz steps at each amplitude: at 150 mV 1.31, 1.31 and 1.25 mV, at 250 and 400 mV 1.58, 1.57 and 1.58 mV at tt, ss_cold and
       ff_hot (CI run of commit 71259c0). Row
       ``calibration_time`` at the slowest allowed tone, 2.578 ms. The logic bench's no-tone case ends on
       the cycle limits. ``make tone-scan`` records the count error against tone frequency.
   * - SR2
     - conv fed its model with the session's own operating points, trip points and trim codes, so agree_deg
       compared the same numbers and differed only by the 1 MHz response. The model that the enob rows use,
       with its own codes, was never compared with the transistors.
     - model_agreement could not fail
     - Each conv session builds the model apart from its trim: its DAC table and own offsets from twelve
       operating points, the codes those pick, and the gains, weights and offsets at those codes. The trip
       points stay the session's own, which the specification adds to the transistor boundaries as well.
       agree_deg is that model's worst boundary error against the transistors'.
     - Rows ``model_agreement`` and ``model_agreement_mismatch``: 0.022, 0.022 and 0.002 deg nominal at tt, ss_cold
       and ff_hot, and 0.578 deg at the worst of the 18 mismatch sessions (ss_cold, sample 2, where the model
       took Q code 16 of a near tie against the trim search's 15), CI run of commit 71259c0. Unit test
       ``test_a_moved_trip_point_moves_the_agreement_by_its_asin``: a trip point moved by dv moves the model's
       boundary, and the agreement, by asin(dv / A).
   * - SM1
     - The trim bench took ff_hot's input noise (0.65 mV) at every corner, but less noise dithers the count
       less and leaves more residual.
     - Residual judged with too much noise at tt and ss_cold
     - The trim bench takes the least of the three corners' ``.noise`` estimates, 0.49 mV (ss_cold, model
       bench, CI run of commit 35dfddd), at every corner.
     - Rows ``residual_offset`` and ``residual_offset_amplitudes`` as in SR1.
   * - SM2
     - The tone-tolerance item quoted noise-free count errors, while with noise one tone of 51 within +-500 Hz
       left 1.88 mV.
     - The stated tolerance was not held by the bench
     - The tolerance is now a datasheet operating condition, +-5 Hz, and the trim bench sweeps it in 1 Hz steps
       at 150, 250 and 400 mV. ``make tone-scan`` now counts with 0.49 mV of noise.
     - Trim bench as in SR1, and ``make tone-scan`` at commit 8ee3ad3 (recorded in the calibration-tone notes).
   * - SM3
     - The 1.62 V, 85 C crossing, where P2 and P6 sit at 0.81 V, was run without mismatch.
     - Mismatch at a crossing of the ranges
     - Six samples of conv and of the dac bench at ss, 1.62 V, 85 C. The headroom bench now measures the
       comparator pair's own margins at the lowest node (W3).
     - ``make crossed-mismatch`` on commit aed0ce4: worst boundary error 2.83 deg, model agreement 0.098 deg,
       no code fault, reach margins 4.00 mV at the least (crossed-corner notes). ``make crossed`` at commit
       b58d3a2 meets every block row at every crossing.
