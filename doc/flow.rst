Logic flow
==========

The logic beside the converter (``tanphi_digital``: the encoder and the start-up calibration) goes through
the stock OpenROAD flow on sky130hd with one script, ``flow/run.sh``, which takes its work folder on the
command line. ``make flow`` runs it into ``build/flow``, and the ``flow`` bench of the sign-off configuration
runs it in its own folder and prints the three figures that the logic rows judge.

Flow settings
-------------

- Synthesis reads the SystemVerilog through slang and maps for area (ABC's target is taken from the period).
- The floorplan is sized for 40 % utilisation, with a placement density of 0.6 and router seed 1.
- Repair runs at both views together (``CORNERS = slow fast``) with a hold margin of 0.1 ns and a setup
  margin of 0.5 ns.
- Port delays count from the clock tree's mean arrival at the registers (``at_mean_arrival`` in
  ``flow/constraint.sdc``). They can only be set once the tree exists, so the stock repair after clock tree
  synthesis is skipped and ``flow/post_cts.tcl`` reads the constraints again before it repairs.
- The flow uses 2 cores.

.. list-table:: Liberty views
   :header-rows: 1

   * - Corner
     - View
     - Reason
   * - slow
     - ss_n40C_1v60
     - No ss view lies inside 1.62 to 1.98 V and -20 to 85 C. At 1.60 V the cells are slower cold than hot,
       so the cold view bounds the whole range.
   * - fast
     - ff_n40C_1v95
     - The registers' clock-to-output delay is shortest cold at 1.95 V, which sets hold.

Constraints
-----------

The clock is 8 MHz (125 ns) on ``clk``. The word ``d[7:0]`` is taken on the falling edge, so a path from it to
a rising-edge register has half a period.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock uncertainty
     - 0.5 ns setup, 0.1 ns hold
   * - Derate
     - 0.95 early, 1.05 late, on cells and nets
   * - Input delay, ``d[7:0]``
     - 2 ns min, 20 ns max
   * - Input delay, ``rst_n``
     - 2 ns min, 10 ns max
   * - Output delay, every output
     - 0 ns min, 10 ns max
   * - Input driver, output load
     - sky130_fd_sc_hd__inv_1, 10 fF

Sign-off timing
---------------

After the flow, ``flow/sta.tcl`` times the routed design in one OpenROAD session for each view (slow, then
fast), with the SPEF that the flow extracted, propagated clocks and the derate above. The detailed router's
violation count is the last one in its log. The bench prints each slack at the worse of the two views.

Results
-------

These come from ``signoff sim signoff/tanphi.toml flow`` at commit 53fd86e, with the calibration's windows of
whole tone periods (the flow's own slow and fast views, routed layout with extracted parasitics). The logic
before that change gave the figures in the last column in five runs and in the CI run of commit a9fe081.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Before, slow and fast
   * - Setup slack
     - 40.656 ns
     - 41.677 ns
     - 40.835 and 41.699 ns
   * - Hold slack
     - 0.802 ns
     - 0.178 ns
     - 0.817 and 0.190 ns

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Before
   * - Route violations
     - 0
     - 0
   * - Standard cells (taps and fill excluded)
     - 1609, of which 162 registers
     - 853, of which 100 registers
   * - Cell area, taps included
     - 13165 um2 (46 % of the core)
     - 7480 um2 (47 % of the core)
   * - Die
     - 173.8 x 173.8 um
     - 130.7 x 130.7 um
   * - Wall time on 2 cores
     - 7.5 min, one run
     - 3.1 to 4.4 min over five runs (4.2 to 6.0 CPU-min)

The worst setup path runs from ``d[0]`` to its falling-edge register, so it has half a period less the 20 ns
input delay. The worst hold path is between two registers of the calibration at the fast view (``last_i`` to
the I path's window state), and the repair after clock tree synthesis found no hold miss to fix there. The
counters of whole periods, window lengths and the wider counts add the 62 registers.

Not covered
-----------

- The flow's ``make lvs`` is not run, and signoff does not judge the logic's layout (DRC, LVS, antennas).
