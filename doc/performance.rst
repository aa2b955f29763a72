Run times
=========

All times were measured on the project's build machine: 8 cores of an Intel Xeon at 2.0 GHz, ngspice 45 as a
shared library, one thread a run. CPU times come from the benches themselves (``time.process_time`` in the
converter sessions) or from ``/usr/bin/time`` around ``signoff sim`` at tt, and they rise by about 10% when
eight runs share the machine.

Converter session
-----------------

A conv session loads the circuit once, finds the trim codes with the calibration's rule, bisects the eight trip
points at 150 mV, and runs 16 settling and 256 tone cycles. The circuit has 600 transistors and resistors,
about 3,100 equations once the kit's body networks are counted.

.. list-table::
   :header-rows: 1

   * - Part of the CI run's session at tt, 150 mV
     - Runs
     - CPU
   * - Load, first operating point, trim search, reload with nodesets, trip points by +-12 deg bisection
     - 4 operating points and 77 static runs
     - 195 s (about 2.3 s a static run)
   * - Tone, 272 clock cycles
     - 1 transient
     - 579 s (2.13 s a cycle)
   * - Whole session
     -
     - 774 s (12.9 min)

A session at 400 mV skips the trip points and takes about 10 to 11 CPU-minutes. Over the 24 sessions of the
CI run a session took 605 to 1,898 CPU-seconds; the longest, ss_cold sample 2, spent 6.3 s a cycle on its tone. The tone costs 2.0 to 2.4 s
of CPU a clock cycle over the corners (``cpu_s_per_cycle`` of every conv run in the signoff run), against the
0.5 s a cycle and 5 CPU-minutes a session of the plan's budget. That budget is not met. A cycle takes about
61 time points (23 at the rising edge, where eight comparators regenerate, 25 at the falling edge, where they
reset) with 4.3 Newton iterations each, and each iteration evaluates every BSIM4 device for about 3.8 ms.
Device bypass cut the time by 30% but moved the power by 10%, so it is not used. KLU is used; it cut the time
by about a quarter.

Other benches
-------------

.. list-table::
   :header-rows: 1

   * - Bench (tt)
     - CPU
   * - ripple: trim, 8 clean flips, 32 flips under ripple (about 300 static runs)
     - 713 s
   * - array: whole core, nine operating points and an AC sweep
     - 108 s
   * - headroom: two operating points of the whole core at ss_cold
     - 24 s
   * - comp: 17 clock cycles of one comparator
     - 9 s
   * - bias: loop gain and supply sweep
     - 8 s
   * - startup: two supply ramps
     - 4 s

Sign-off and CI
---------------

The full ``signoff run signoff/tanphi.toml`` holds 24 conv sessions (two amplitudes at three corners, and six
mismatch samples at each corner at 150 mV) and three ripple sessions, about 330 CPU-minutes in all.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
   * - ``signoff run signoff/tanphi.toml`` in the working tree (8 workers), where one conv session was cut
       by the 20-minute time-out it then had
     - 57.5 min, 358 CPU-minutes
   * - ``.ci/run`` in a fresh clone with an empty HOME
     - 58.8 min, 372 CPU-minutes (commit c18c178)

CI thus runs about twice its aim of 30 minutes. The conv time-out is 45 minutes, because the longest session
ran for 32 minutes while sharing the machine. The open item ``conv_cpu_budget`` stands for it.
