Run times
=========

All times were measured on machines of one kind: 8 cores of an Intel Xeon at 2.0 GHz, ngspice 45 as a
shared library, one thread a run. CPU times come from the benches themselves (``time.process_time`` in the
Python benches) unless a section says otherwise. A run that shares the machine with seven others takes 20 to
30% more CPU than the same run alone. The first section compares two heads on one machine, which ran the tt
session about 1.7 times slower than the machine of the later sections (runs up to commit a9fe081); times are
compared within a section, not across.

Sign-off with the comparator and the reference drawn
----------------------------------------------------

``.ci/run`` of commit a4bb968, which simulates the eight extracted comparators and the extracted trim reference
in every converter bench and adds the comparator's and the reference's own configurations, took 32.1 minutes
of wall time and 165.9 CPU-minutes (``/usr/bin/time``) in a fresh clone with an empty HOME, on 8 cores of an AMD
EPYC (this machine is of another kind than the Intel Xeon machines of the sections below, so its minutes are
not compared with theirs). All four configurations ended in ``SIGNOFF PASS``. For about its last ten minutes
the machine also ran the trim bench on three cores. The run's phases:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks
     - Wall time
   * - ``signoff/tanphi.toml``
     - spec, then its three faults
     - 944 s and 178 s
   * - ``signoff/tanphi_array.toml``
     - DRC, LVS, extraction, rotation, fault
     - about 40 s
   * - ``signoff/tanphi_comp.toml``
     - DRC, LVS, extraction, trip, fault (trip again at every corner)
     - 391 s and 345 s
   * - ``signoff/tanphi_ref.toml``
     - DRC, LVS, extraction, ref_loop, fault
     - about 45 s

The trip bench is the comparator configuration's whole cost: ten node levels with a coarse and a fine ramp
each, one ngspice run a corner of about 4.7 CPU-minutes, which the planted fault repeats.

The converter sessions simulate exactly parallel transistors as one instance each (the failure notes and the
design review's RV5). On the same machine, conv alone at tt and 150 mV on the extracted array took 0.561 s of
CPU a tone cycle without the merge and 0.314 s with it, with the same trip points and boundaries; with the
comparators and the reference drawn as well it took 0.440 s (``signoff sim``, commits 759efb6 and 86f3f53,
two or three runs at once). The CPU that the benches print, summed over their runs, against a
``signoff run --only spec`` of commit 81bd05c on the same machine (four runs at once, with other work beside
it):

.. list-table::
   :header-rows: 1

   * - Bench
     - 81bd05c
     - a4bb968
   * - conv (24 sessions)
     - 92.9 CPU-min
     - 58.9 CPU-min
   * - ripple
     - 25.2
     - 19.6
   * - dac
     - 21.9
     - 17.5
   * - trim
     - 5.4
     - 6.4
   * - model
     - 3.9
     - 2.6
   * - comp
     - 1.5
     - 2.9

The tt session's tone took 0.365 s a cycle in the CI run of a4bb968 and 0.648 s in the run of 81bd05c (0.540 s in
an earlier run of that commit with six runs at once). The budget of the conv bench's tone,
1.0 s of CPU a cycle at tt (design review DR8 and FC5), was set in seconds on another machine, where the CI run of
commit a9fe081 took 1.26 s. Seconds do not carry between machines, so the budget is taken as that ratio, 0.794
of commit a9fe081's tone, measured side by side: with both sessions run at once on this machine (``signoff sim``
conv at tt and 150 mV, encoder in Icarus in both), commit a9fe081 took 0.614 s a cycle and commit a4bb968
0.324 s, 0.528 of it, so the budget is met and the open item ``conv_cpu_budget`` is closed.

Sign-off with the specification closed
--------------------------------------

``.ci/run`` of commit 71259c0, which adds the comparator terms to the model bench, the independent model to
every conv session at 150 mV, calibration windows of whole tone periods with 651 cases in the trim bench, and
the headroom bench's comparator, took 62.1 minutes of wall time and 453.4 CPU-minutes (``/usr/bin/time``) in a
fresh clone with an empty HOME, on the machine of the next section. Both configurations ended in
``SIGNOFF PASS``. For its first ten minutes the machine also ran ``make crossed-mismatch`` on three cores.
CPU-minutes a bench, polled from ``/proc`` as in the next section:

.. list-table::
   :header-rows: 1

   * - Bench
     - 54074ae
     - 71259c0
     - What changed
   * - conv
     - 263.2
     - 266.8
     - Twelve operating points a session at 150 mV for the independent model
   * - ripple
     - 83.6
     - 73.9
     - Nothing; the difference is the machine's
   * - dac
     - 65.3
     - 49.1
     - Nothing that runs differently (the step table's arithmetic moved into a function of its own)
   * - model
     - 9.8
     - 11.2
     - The comparators alone, on three supplies, and their ``.noise``
   * - trim
     - 8.4
     - 11.5
     - 651 calibrations in place of 252
   * - flow
     - 9.2
     - 12.9
     - 1609 cells in place of 853
   * - every other bench, and the faults
     - 22.5
     - 23.0
     -

The tone of the tt session took 1.679 s of CPU a cycle, against 1.935 s at commit 54074ae on the same kind of
machine with the same tone, so runs on this kind of machine differ by about 15% on their own. The CI bound
(75 minutes here) leaves 13 minutes.

Sign-off on the slower machine
------------------------------

The head 663c04c, whose CI took 62 minutes on the machine that built it, took 133.5 minutes of ``.ci/run`` on
another machine of the same kind. Here both it and commit 54074ae ran as CI runs them, in a fresh clone with an
empty HOME, on the same machine (8 cores of an Intel Xeon at 2.0 GHz under KVM). ``/usr/bin/time`` gives the CPU of the whole ``.ci/run``. The CPU of a bench is the sum
over the processes that ran in its run folders (ngspice runs inside the Python benches), read from ``/proc``
once a second. That poll missed the baseline's ngspice decks (startup, array, headroom and rotation); their
figures are the spans from each run's command file to its log, which in the run of 54074ae match the polled CPU
of the same decks within 2%.

.. list-table:: CPU-minutes summed over each bench's runs, same machine
   :header-rows: 1

   * - Bench
     - Runs
     - 663c04c
     - 54074ae
     - What changed
   * - conv, of which the tones
     - 24
     - 371.3, 228.4
     - 263.2, 195.0
     - Trim search and trip bisection on runs of one decision from latches held high, with the settled
       projection read after an earlier decision; trip windows of +-3 deg widening to +-12 deg on one grid;
       the logic only in the six nominal sessions; ring dummies as stand-ins; tone step cap 7.5 ns
   * - ripple
     - 12
     - 203.2
     - 83.6
     - Short runs from the first operating point; the swept edge at 7 positions, 5 of them on runs of one
       decision from latches held high; narrow first windows on the grid of the next; ring dummies
   * - dac
     - 99
     - 108.6
     - 65.3
     - Trip bisection in +-6 mV widening to +-12 mV on one grid; the drift only at the nominal part; ring
       dummies
   * - model
     - 3
     - 26.6
     - 9.8
     - Trip windows widening from +-2.8 to +-45 deg on one grid, one decision from latches held high
   * - trim
     - 3
     - 19.6
     - 8.4
     - The 252 calibrations in Verilator in place of Icarus
   * - startup
     - 3
     - 14.0 (spans)
     - 2.3
     - The 1 ms ramp takes a 100 ns first step
   * - flow, comp, array (spans), headroom (spans), logic, bias, ref_loop
     - 15
     - 21.1
     - 20.5
     - None
   * - gm
     - 3
     - not run (no row)
     - 0.8
     - New row ``gm_offset``
   * - Faults: transconductor
     - 3
     - 23.8 (model bench)
     - 1.0 (gm bench)
     - Caught by ``gm_offset`` on the gm bench
   * - Faults: reference OTA, calibration
     - 4
     - 13.8 (spans for the start-up runs)
     - 6.0 (polled)
     - The start-up bench's first step
   * - Array configuration, extraction, DRC, LVS, set-up, unit tests
     -
     - 5.1
     - 6.1
     -
   * - ``.ci/run`` whole (``/usr/bin/time``)
     -
     - 807.1
     - 466.9 (57.8%)
     -
   * - ``.ci/run`` wall time
     -
     - 114.7 min
     - 63.3 min
     -

The conv session at tt and 150 mV took 2.105 s of CPU a tone cycle and 990 s in all at 663c04c, and
1.935 s and 711 s at 54074ae; over the 24 sessions the tone took 1.84 to 2.48 s a cycle at 663c04c and
1.47 to 2.26 s at 54074ae.

The sum over ``.ci/run`` is 57.8% of the baseline's on this machine: within the budget of 60% and short of
the aim of 50%. What remains is mostly the tone: the 24 tones of 272 cycles take
195.0 CPU-minutes, 42% of the whole, and no cycle, sample, corner or amplitude may be dropped. Of the
cuts tried and not kept (failure notes, section "Sign-off run time"): a truncation tolerance of 3 for the static
runs moved the DAC bench's flips at 85 C; a step cap on the runs from metastable latches moved the ripple's
flips; nodesets, KLU or spice3 gmin stepping for the first operating point left the SR latches in another
state; and dropping the ring dummies outright re-drew every mismatch sample. The encoder's co-simulation, which
had cost about 60% of the tone's CPU a time point when its tolerance was fixed, left the mismatch sessions'
tones at 1.78 to 2.49 s a cycle without it (CI run of commit 05898dd, before the 7.5 ns cap) against 1.84 to
2.44 s with it at 663c04c, so with eight sessions at once it cost far less than the 60% a time point that it
took alone.

Figures side by side
--------------------

Every row's worst figure from the two CI runs above, and the largest move of any one figure of the row (one
corner, amplitude or sample) between them. Rows of ``signoff/tanphi.toml`` are prefixed ``tanphi:``, those of
the drawn array's configuration ``tanphi_array:``.

.. include:: figures_side_by_side.rst

Moves, each from the searches of commit e45b63d unless it says otherwise:

- Nominal sessions: trip points within 12 uV at every corner; the worst boundary error at 150 mV from 0.7101
  to 0.7131 deg (ss_cold); power by 0.02 uW and boundaries by under 0.0002 deg from the tone's 7.5 ns step
  cap (conv at tt, ``signoff sim``); the model's agreement by 0.002 deg. Every code fault count stays 0.
- Mismatch sessions: in 17 of the 18 the trip points moved by one or two steps of the bisection (0.17 to
  0.37 mV), because the search from latches held high was checked on the nominal part alone (failure notes).
  In three of them (ff_hot sample 1, tt samples 2 and 4) the last window then kept the other of two codes whose
  residuals lay within 0.2 mV of a tie, and that session's worst boundary error moved by up to 0.71 deg
  (ff_hot sample 1, from 1.778 to 2.486 deg). The calibration counts occupancy with about 1 mV of count error,
  so it may keep either code of such a tie. The row's worst went from 3.052 deg (ss_cold, sample 3) to 3.030
  deg (ff_hot, sample 3); the model's agreement in the mismatch sessions moved by up to 0.073 deg.
- ``ripple_shift`` at tt (pair 0) from 0.075 to 0.025 deg, one step of its 0.05 deg grid: the swept edge is
  now read from latches held high against a clean flip of the same kind. The row's worst, 0.398 deg at
  ff_hot, is unchanged. The narrower first windows of this commit left all 12 ripple summaries the same to
  the digit as in the CI run of commit 2d33cd6, with 91 and 26 runs in place of 127 and 34 at tt.
- ``enob`` and ``enob_stretch`` by under 0.001 bit (the model bench's trip points from latches held high).
- The four ``trim_reach`` rows by under 0.04 mV, inside one 0.047 mV step of the DAC bench's bisection.
- ``bias_started`` and ``ref_started`` by under 1e-8 %, from the start-up bench's 100 ns first step.

Every other row's figure is the same in both runs.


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
