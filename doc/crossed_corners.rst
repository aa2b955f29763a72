Crossed corners
===============

The sign-off configuration judges the converter at tt, at ss_cold (ss, 1.62 V, -20 C, resistors and
capacitors high) and at ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The specification's ranges
(1.62 to 1.98 V, -20 to 85 C) also allow the crossings below, where a drift that the two extremes cancel can
add up. ``make crossed`` runs each block's shortest bench at these crossings from ``corners/crossed.toml``,
and judges the block rows of the sign-off configuration with the same limits. The file sits outside
``signoff/`` because CI runs every configuration there.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - R and C
   * - sf
     - sf
     - 1.8 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -20 C
     - low
   * - ff_low_hot
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_high_cold
     - ss
     - 1.98 V
     - -20 C
     - high
   * - tt_rc_high
     - tt
     - 1.8 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 1.8 V
     - 27 C
     - low

The benches are bias, startup, ref_loop, dac, comp, array and headroom, each judged by its rows, and gm,
which has no row and prints figures only. The converter sessions (conv and ripple) are not part of the target.
The mismatch set at the worst crossing has a target of its own (below).

Results
-------

From commit b58d3a2, schematic (transistors with estimated wire loads; the block benches do not use the drawn
array). The run was ``make crossed`` with two cores in place of four (``signoff run corners/crossed.toml -j 2``,
then ``signoff sim corners/crossed.toml gm -j 2 --out build/signoff/crossed.gm``) and took 19 minutes beside
a conv session. Each cell is the worst value at that crossing. Every row is met, and the verdict is
``SIGNOFF PASS``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - sf
     - fs
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_high_cold
     - tt_rc_high
     - tt_rc_low
   * - array_angle (deg)
     - at most 1
     - 0.120
     - 0.120
     - 0.120
     - 0.120
     - 0.120
     - 0.120
     - 0.120
     - 0.120
   * - bias_startup (us)
     - at most 10
     - 1.60
     - 1.90
     - 2.02
     - 1.56
     - 1.84
     - 1.58
     - 1.95
     - 1.60
   * - bias_loop_stability (dB)
     - at most -3
     - -7.11
     - -7.11
     - -7.18
     - -7.02
     - -7.08
     - -7.11
     - -7.16
     - -7.04
   * - bias_started (%)
     - at most 10
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
   * - bias_reference (uA)
     - at least 2.5
     - 4.92
     - 4.93
     - 4.94
     - 5.11
     - 6.56
     - 3.85
     - 4.30
     - 5.84
   * - bias_line (%/V)
     - at most 5
     - 0.72
     - 0.54
     - 0.52
     - 0.76
     - 0.44
     - 0.92
     - 0.69
     - 0.58
   * - ref_startup (us)
     - at most 10
     - 3.39
     - 4.09
     - 4.12
     - 3.27
     - 3.68
     - 3.71
     - 3.91
     - 3.38
   * - ref_started (%)
     - at most 10
     - 0.0002
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0002
     - 0.0002
     - 0.0003
     - 0.0001
   * - ref_loop_phase_margin (deg)
     - at least 45
     - 66.1
     - 68.8
     - 66.9
     - 67.9
     - 70.2
     - 64.1
     - 66.2
     - 68.6
   * - ref_loop_gain_margin (dB)
     - at least 10
     - 14.5
     - 15.5
     - 14.6
     - 15.2
     - 15.9
     - 13.8
     - 14.5
     - 15.4
   * - trim_step (mV)
     - 2.0 to 2.4
     - 2.205
     - 2.217
     - 2.214
     - 2.210
     - 2.211
     - 2.215
     - 2.210
     - 2.217
   * - comparator_holds
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_decides
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - headroom (mV)
     - at least 0
     - 107.5
     - 91.0
     - 42.8
     - 138.3
     - 54.2
     - 124.8
     - 100.1
     - 98.4

The circuit is the one of the previous run (commit b2c66cc), and every row but headroom repeats its figures.
The headroom row changed with its bench (below).

The comparator bench places each comparator at the common mode that the core gives its node at the crossing.
These levels and the slowest decision on 1 mV, from the same run:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P0 and P4 (V)
     - P1, P3, P5, P7 (V)
     - P2 and P6 (V)
     - Slowest decision (ns)
   * - sf
     - 1.304
     - 1.154
     - 1.117
     - 1.73
   * - fs
     - 1.298
     - 1.146
     - 1.108
     - 1.86
   * - ss_hot
     - 1.039
     - 0.863
     - 0.819
     - 4.14
   * - ff_cold
     - 1.542
     - 1.410
     - 1.377
     - 1.11
   * - ff_low_hot
     - 1.032
     - 0.854
     - 0.810
     - 2.84
   * - ss_high_cold
     - 1.546
     - 1.415
     - 1.382
     - 1.55
   * - tt_rc_high
     - 1.304
     - 1.155
     - 1.117
     - 1.76
   * - tt_rc_low
     - 1.297
     - 1.145
     - 1.107
     - 1.78

The transconductor bench kept every device in saturation at 400 mV. Its least margins were 148 mV on the tail
(fs), 168 mV on the input pair and 72 mV on the cascode (ff_low_hot), and 207 mV on the folding source
(ss_high_cold).

Comparator headroom
-------------------

The headroom bench first judged the comparator pair by its node's common mode against the 0.9 V of the
architecture's headroom table. That level was set at -20 C as a stand-in for the pair running above its
threshold, and the nfet threshold falls as the temperature rises. At 1.62 V and 85 C the P2 and P6 nodes sit
at 0.81 to 0.82 V and missed the 0.9 V by 80 and 90 mV, while the comparators decided and held there.

We now measure the pair's own margins, and the rule is:

- A comparator outside the core is fed the lowest node common mode through the node's 80 kOhm and clocked
  on its own while the core holds its operating point with 400 mV at 90 deg.
- Its margins are read halfway through integration, where the mean of its two drains has fallen to VDD/2
  (or at 3.9 ns if it has not).
- Each input device must have vgs above vth and vds above vdsat there, and the clocked tail must have vgs
  above vth. The tail is a switch in triode, so its vds counts only through the pair's vgs.

The pair's overdrive falls with the common mode, so the lowest node sets it. The least of the three margins is
the comparator's entry in ``margin_min_mv``. The bench adds one 4 ns transient to its second phase, in place of
that phase's operating point. At ss_cold with the extracted array the old and new bench took 42.2 s and
42.7 s (``signoff sim signoff/tanphi.toml headroom --corner ss_cold``, one after the other on one machine).

Comparator pair halfway through integration, from the run above (schematic), and the sign-off corner from
``signoff sim signoff/tanphi.toml headroom --corner ss_cold`` on commit b58d3a2 (extracted array):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest node common mode (mV)
     - vgs - vth (mV)
     - vds - vdsat (mV)
     - Tail vgs - vth (mV)
     - Clock edge to VDD/2 at the drains (ns)
   * - sf
     - 1118
     - 107.5
     - 504
     - 1209
     - 1.03
   * - fs
     - 1109
     - 91.0
     - 550
     - 1106
     - 1.29
   * - ss_hot
     - 820
     - 42.8
     - 610
     - 1023
     - 2.66
   * - ff_cold
     - 1378
     - 138.3
     - 445
     - 1296
     - 0.70
   * - ff_low_hot
     - 810
     - 54.2
     - 603
     - 1067
     - 1.88
   * - ss_high_cold
     - 1383
     - 124.8
     - 457
     - 1252
     - 0.90
   * - tt_rc_high
     - 1118
     - 100.1
     - 524
     - 1158
     - 1.14
   * - tt_rc_low
     - 1107
     - 98.4
     - 532
     - 1158
     - 1.15
   * - ss_cold (sign-off, extracted array)
     - 1033
     - 63.2
     - 535
     - 913
     - 1.50

The overdrive is the least margin of the whole headroom table at every crossing. At ss_hot the pair runs in
moderate inversion with 43 mV over its threshold. The headroom row at ss_cold falls from 132.9 mV (the node
less 0.9 V) to 63.2 mV, because the pair's overdrive is a smaller number than the node's distance from 0.9 V.

The bench still catches a node that is too low. ``make review-headroom`` applies a deliberate test patch to a
copy of the project, which draws 2.5 uA more from each side of P2 and P6, and runs the headroom bench at
ss_hot (``signoff sim corners/crossed.toml headroom --corner ss_hot`` in the copy, commit b58d3a2). The lowest
node common mode fell to 591 mV, the drains had not reached VDD/2 by 3.9 ns, the pair's overdrive was
-45.2 mV and the row missed with ``margin_min_mv`` = -45.2 mV. A copy with 1.25 uA gave 705 mV and +6.8 mV,
so at ss_hot the overdrive moves by about 0.31 mV for each mV of common mode and reaches zero near 0.68 V.

Mismatch at 1.62 V and 85 C
---------------------------

``make crossed-mismatch`` runs ``corners/crossed_mismatch.toml``, which holds the ss_hot crossing, the conv
bench at 150 mV and the dac bench with the extracted array, and the rows that judge them with the limits of
the sign-off: boundary_error_mismatch, model_agreement_mismatch and the four trim_reach rows. Every row takes
6 samples. The sign-off judges the reach rows over 30, so their 3 sigma comes from a small set here. The target
is not part of CI.

The figures below come from ``make crossed-mismatch`` on commit aed0ce4 (extracted array, 26 minutes on
three cores), which ran the six samples of both benches. The dac samples took 39 to 46 s of ngspice CPU each,
and gave the same figures as a first run of the dac bench alone on commit 35dfddd. Steps and own offsets are
input-referred, and the reach margins are those left over an injected 20 mV of either sign and the own
offset:

.. list-table::
   :header-rows: 1

   * - Sample
     - I step (mV)
     - Q step (mV)
     - I own offset (mV)
     - Q own offset (mV)
     - I reach, +20 mV (mV)
     - I reach, -20 mV (mV)
     - Q reach, +20 mV (mV)
     - Q reach, -20 mV (mV)
   * - 1
     - 2.199
     - 2.200
     - -4.64
     - 2.81
     - 18.7
     - 9.4
     - 11.3
     - 16.9
   * - 2
     - 2.200
     - 2.199
     - -2.92
     - -0.08
     - 17.0
     - 11.2
     - 14.2
     - 14.0
   * - 3
     - 2.209
     - 2.222
     - 2.17
     - 4.99
     - 12.1
     - 16.4
     - 9.5
     - 19.4
   * - 4
     - 2.188
     - 2.198
     - 0.65
     - -2.08
     - 13.3
     - 14.6
     - 16.1
     - 12.0
   * - 5
     - 2.237
     - 2.226
     - 0.58
     - 0.92
     - 14.1
     - 15.3
     - 13.6
     - 15.4
   * - 6
     - 2.207
     - 2.222
     - -4.12
     - 2.74
     - 18.3
     - 10.1
     - 11.7
     - 17.2

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Mean less 3 sigma, 6 samples
   * - trim_reach_i_pos
     - at least 0 mV
     - 7.17 mV
   * - trim_reach_i_neg
     - at least 0 mV
     - 4.00 mV
   * - trim_reach_q_pos
     - at least 0 mV
     - 5.58 mV
   * - trim_reach_q_neg
     - at least 0 mV
     - 7.97 mV

The four reach rows are met, with 4.00 mV left at the least (I, -20 mV).

The six conv samples at 150 mV, from the same run, each with its own trim search, trip points and tone, and
the model built apart from the trim (model codes from its own DAC table and offsets):

.. list-table::
   :header-rows: 1

   * - Sample
     - Code faults
     - Worst boundary error (deg)
     - Model agreement (deg)
     - Trim codes I, Q
     - Model codes I, Q
     - Power (mW)
   * - 1
     - 0
     - 2.45
     - 0.003
     - 18, 14
     - 18, 14
     - 0.551
   * - 2
     - 0
     - 2.83
     - 0.001
     - 17, 16
     - 17, 16
     - 0.549
   * - 3
     - 0
     - 2.78
     - 0.039
     - 15, 13
     - 15, 13
     - 0.553
   * - 4
     - 0
     - 1.84
     - 0.003
     - 15, 16
     - 15, 16
     - 0.544
   * - 5
     - 0
     - 2.13
     - 0.098
     - 15, 15
     - 15, 15
     - 0.522
   * - 6
     - 0
     - 1.70
     - 0.013
     - 17, 14
     - 17, 14
     - 0.551

Both rows are met: the worst boundary error is 2.83 deg (sample 2) against 10 deg, and the model agrees within
0.098 deg (sample 5) against 1.5 deg. No sample has a code fault, and in every sample the model picked the
trim search's codes. The boundary errors lie within those of the sign-off's 18 samples at tt, ss_cold and
ff_hot, 1.34 to 3.03 deg (CI run of commit 35dfddd). Before the six samples, the conv bench ran once at
ss_hot on the nominal circuit (``signoff sim corners/crossed_mismatch.toml conv --corner ss_hot --samples 0
--at amp=0.15`` on commit 35dfddd with the configuration of commit b58d3a2, extracted array, 867 s of CPU): 0
code faults, a worst boundary error of 0.68 deg against 0.67 deg from the model, 0.544 mW and trim codes 15
and 15.
