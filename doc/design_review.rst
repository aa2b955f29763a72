Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, the plan and the
locked rows, and who worked concrete cases through it. A second reading of the plan found five more cases
(R1 to R5). Each case below held for the plan as it was first written. The last column names the test or run
that covers it now; figures name their run and come from the schematic unless stated.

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
     - Bisection over +-12 deg from operating points, and a non-zero exit naming the comparator when the
       ends agree.
     - ``make review-offset`` plants 20 mV (4.8 deg) on comparator 3 in a copy of the project and runs the
       conv bench there. Unit tests ``test_trip_search_with_no_flip_names_the_comparator`` and
       ``test_flip_beyond_three_degrees_is_found``.
   * - DR5
     - A 5-bit DAC step of 2.4 mV, a tone near 1/8 of the clock and a short range at the low-step corner
       leave more than 2 mV after trim.
     - Fails residual_offset
     - Step held near 1.95 mV, own offset under 2.4 mV sigma, tone chosen from a scan of count error.
     - Open: the trim bench and the tone scan need the model and the logic. The first cut already shows
       two threats to this budget, listed as open items: the transconductor's own offset is 1.9 mV sigma
       (gm bench, 30 samples at tt) against about 1.3 mV planned, and the DAC step is PTAT (R3 below).
   * - DR6
     - A first window 16 cycles after reset counts 64 samples of stuck d0 and d4 and leaves 7.9 mV.
     - Fails residual_offset in the product
     - A hold-off of 2048 cycles after reset.
     - Open: the logic bench case with d0 and d4 stuck for 10 us comes with the logic.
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
       in the run-time notes. The target of 0.5 s a cycle is not met (open item ``conv_cpu_budget``).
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
       ``test_trim_rule_cancels_an_offset`` and ``test_trim_rule_reads_the_sign_comparators``. The model's
       step and sign from the transistors come with the model (open item ``model``).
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
     - Not built: a temperature-flat unit from a PTAT and a CTAT current over matching res_high_po.
     - Open item ``trim_step_temperature`` with the measured step: 1.69, 1.96 and 2.31 mV at -20, 27 and
       85 C (dac bench, tt). The trim bench must judge each code at the opposite temperature extreme.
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
     - Not built: agree_deg also in the mismatch sessions, with offsets from block simulations of the same
       sample, and a non-zero exit past 1.5 deg.
     - Open item ``tanphi:spec:model_agreement``.
