Run times
=========

All times were measured on the project's build machine: 8 cores of an Intel Xeon at 2.0 GHz, ngspice 45 as a
shared library, one thread a run. CPU times come from the benches themselves (``time.process_time`` in the
Python benches). A run that shares the machine with seven others takes 20 to 30% more CPU than the same run
alone.

Converter session
-----------------

A conv session loads the circuit once, finds the trim codes with the calibration's rule, bisects the eight trip
points at 150 mV, and runs 16 settling and 256 tone cycles. The figure that the budget holds is the tone's CPU
time a clock cycle, ``cpu_s_per_cycle``, at tt and 150 mV.

.. list-table::
   :header-rows: 1

   * - Circuit and run
     - Tone, CPU a cycle
     - Session
   * - First cut: 260 unit instances, 2.5 ns step cap (CI run of commit c18c178, eight sessions at once)
     - 2.13 s
     - 774 s
   * - Units in parallel as one instance each with mult, 5 ns step cap (``signoff sim`` alone, commit
       961b1a1, schematic)
     - 0.43 s
     - 155 s
   * - The same with the extracted array (``signoff sim`` alone, commit 1f3bcdc)
     - 0.91 s
     - 382 s
   * - Extracted array, trip points and trim search from a second decision (CI run of commit 9e79c53, eight
       sessions at once)
     - 0.92 s
     - 484 s
   * - The same circuit (CI run of commit 44188e8, eight sessions at once)
     - 0.87 s
     - 459 s
   * - The same circuit (CI run of commit 81efa45, eight sessions at once)
     - 1.26 s
     - 658 s
   * - The same circuit (CI run of commit d13d917, eight sessions at once)
     - 1.27 s
     - 582 s
   * - The same circuit with the encoder in Icarus through d_cosim and ``xtrtol`` 7 (CI run of commit a9fe081,
       eight sessions at once)
     - 1.26 s
     - 612 s

The extraction keeps every drawn unit and the 72 ring dummies as devices of their own (394 devices against 28
merged instances in the schematic), which doubles the tone's cost. The second decision in every static run
of the trim search and the trip-point bisection adds about 60 s a session at tt. Over the 24 conv sessions of
the CI run of commit 9e79c53 the tone took 0.70 to 1.19 s a cycle and a session 289 to 545 s.

The budget is 1.0 s a cycle. CI's session at tt took 0.92 s in that run, inside it, but the working-tree
run of the same circuit (commit 0b4b82a, eight sessions at once) took 1.16 s at tt, and sessions at the other
corners and samples took up to 1.19 s in CI. The CI run of commit 44188e8 gave 0.87 s at tt and 0.72 to
1.21 s over its 24 sessions, the most at ss_cold. The run of commit 81efa45, with no other work of ours on
the machine, gave 1.26 s at tt and 0.87 to 1.63 s, and the run of commit d13d917 gave 1.27 s at tt and 0.91
to 1.67 s. The same circuit moves by a factor of 1.45 at tt from one CI run to another, so the budget is
missed and the open item ``conv_cpu_budget`` stays.

The encoder joined the tone in commit a9fe081. ngspice drops the truncation tolerance to 1 for the whole circuit
once an XSPICE device is in it, which made the tone 1.56 s a cycle at tt alone; ``set xtrtol=7`` brings it to
1.33 s with 4% more time points than without the logic (0.83 s in the same working tree, ``signoff sim`` at
tt). In the CI run of commit a9fe081 the tt session took 1.26 s a cycle and the others 1.06 to 1.61 s. The
same session also runs five operating points for the model's agreement, a few seconds of CPU.

Other benches
-------------

From the same CI run, eight runs at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run
   * - ripple: a session a pair of comparators, short runs for every case, then the supply edge at 10
       positions, rising and falling
     - 4 a corner
     - 380 to 524 s
   * - dac: seven operating points, two bisections of comparators 0 and 4, and a second temperature
     - 3 nominal and 30 samples a corner, 6 at the other temperatures
     - 21 to 40 s
   * - comp: the core's operating point for the node levels, then the eight comparators for 17 cycles
     - 1 a corner
     - about 45 s
   * - conv at 400 mV (no trip points)
     - 1 a corner
     - 289 to 318 s (380 to 386 s with the encoder, CI run of commit a9fe081)
   * - model: the dac bench's table and trip search, five operating points, the eight trip points over
       +-45 deg, the supply points and ``.noise`` (CI run of commit a9fe081)
     - 1 a corner
     - 299 to 331 s
   * - trim: the dac bench's table and trip search at two or three temperatures, then 252 calibrations in
       Icarus (CI run of commit a9fe081)
     - 1 a corner
     - 221 to 240 s, 171 to 177 s of it in Icarus
   * - flow: the stock OpenROAD flow on 2 cores and two timing runs (CI run of commit a9fe081)
     - 1
     - 4.1 min of wall time
   * - logic: the cocotb bench and the reset test in Icarus
     - 1
     - about 30 s

Sign-off and CI
---------------

The CI run holds 24 conv sessions (two amplitudes at three corners, and six mismatch samples at each corner at
150 mV), 12 ripple sessions, 99 dac runs and the block benches, about 343 CPU-minutes in all, and the
drawn array's configuration (DRC, LVS, extraction and the rotation bench in under a minute).

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff run signoff/tanphi.toml`` in the working tree, 8 workers (commit 0b4b82a)
     - 55 min
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit 9e79c53)
     - 47.3 min (343 CPU-minutes)
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit 44188e8, docs changes only, a few CPU-minutes of
       other work beside it)
     - 48.1 min
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit 81efa45, a netlist reader's error message and
       docs)
     - 55.9 min
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit d13d917, docs only)
     - 58.1 min
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit 2df8309, docs only)
     - 44.1 min
   * - ``.ci/run`` in a fresh clone with an empty HOME (commit a9fe081: the logic, its flow, the model, trim
       and logic benches, the encoder in the tone, three planted faults)
     - 67.5 min (4049 s)

CI stays under its limit of 100 minutes on 8 cores and over its aim of 30 minutes. The run of commit a9fe081
added the model, trim, logic and flow benches (three corners each, the last two once), the encoder in every
conv session and a fault that runs the model bench at three corners (the faults took 487 s of wall time). The first cut's CI run took
58.8 minutes with a schematic array, no dac rows and one ripple session a corner.
