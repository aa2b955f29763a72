Tanphi datasheet
================

Tanphi converts the I and Q outputs of a low-IF channel filter into a 16-sector phase code at 8 MS/s. Two
folded-cascode transconductors turn I and Q into currents in NMOS diodes, whose gates are the four gate lines of
a mirror array. The array's 260 units, weighted (13, 0), (12, 5), (9, 9), (5, 12), (0, 13), (-5, 12), (-9, 9)
and (-12, 5) in units of Q and -I, form the eight projections P_k = Q cos(k 22.5 deg) - I sin(k 22.5 deg) as
differential voltages on 80 kOhm res_high_po loads. Eight StrongARM comparators decide their signs on the rising
clock edge and hold them through reset, so the word d[7:0] is a circular thermometer code of the sector. Two
5-bit current DACs sink (2c - 31) units of trim current from the gate lines. Their unit comes from a
bandgap-type reference over res_high_po, so the trim step stays at 2.21 mV input-referred over process,
supply and temperature.

The array and its loads are drawn (``layout/tanphi_array.tcl``). Every figure below comes from the run that
``.ci/run`` made in a fresh clone of commit 9e79c53, unless it says otherwise. Figures marked extracted come
from benches that simulate the extracted array with the other blocks from their schematics; figures marked
schematic come from block benches without the array. Nothing here comes from the model, which is not built yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - inip, inin
     - input
     - I, differential, 0.9 V common mode, 150 to 400 mV peak, from 2 kOhm with 1 pF at the pin
   * - inqp, inqn
     - input
     - Q, as I
   * - clk
     - input
     - 8 MHz, 50% duty; the comparators decide on the rising edge
   * - trim_i4 to trim_i0, trim_q4 to trim_q0
     - input
     - Static trim codes, offset binary; a higher code raises I (or Q) by 2.21 mV a code, input-referred
   * - d0 to d7
     - output
     - Comparator word, valid from 2.8 ns after the rising edge (4.1 ns at ss, 1.62 V, 85 C) to the next
       rising edge; read on the falling edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Input tone
     - near 1 MHz, 150 to 400 mV differential peak on 0.9 V, constant envelope
   * - Clock
     - 8 MHz
   * - Start-up
     - bias and trim reference settle within 4 us of the end of a 1 us or 1 ms supply ramp

Trim
----

The trim codes are static while the converter runs. The start-up calibration that finds them is not built
yet. It will hold off 2048 cycles after reset, start both codes at mid-scale, decide one bit of both codes in
each of five windows from the sign of the right/left count on d4 and the top/bottom count on d0, and keep the
nearer of the two codes around the sign change in a sixth window. The DAC figures, input-referred at the sign
comparators (extracted, dac bench, 30 fixed-seed samples a corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Step, nominal
     - 2.0 to 2.4 mV
     - 2.213 mV
     - 2.215 mV
     - 2.211 mV
   * - Step at -20 C and 85 C, same process and supply
     - 2.0 to 2.4 mV
     - 2.212, 2.212 mV
     - 2.215, 2.214 mV
     - 2.210, 2.211 mV
   * - Step drift from -20 to 85 C
     - stretch 0.7%
     - 0.018%
     - 0.080%
     - 0.046%
   * - Step spread, sigma over mean, I and Q
     - 1%
     - 0.76, 0.67%
     - 0.88, 0.79%
     - 0.68, 0.59%
   * - Largest code step, mean plus 3 sigma, I and Q
     - 2.8 mV
     - 2.35, 2.34 mV
     - 2.37, 2.35 mV
     - 2.33, 2.32 mV
   * - Reach left over 20 mV and the own offset, mean less 3 sigma, worst of four
     - 0 mV
     - 6.62 mV
     - 6.64 mV
     - 6.28 mV

The reach is 15.5 steps, about 34.3 mV either way. The part's own offset at the sign comparators, trip
points included, is 2.2 to 2.4 mV sigma (dac bench, mismatch set).

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Mismatch, worst of 6 a corner
   * - Code faults, 150 and 400 mV (conv, extracted)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Worst boundary error at 150 mV (conv, extracted)
     - 10 deg (stretch 6)
     - 0.69 deg
     - 0.71 deg
     - 0.67 deg
     - 3.05 deg (ss_cold)
   * - Boundary shift under 30 mV, 1 ns supply edges, edge swept over the cycle (ripple, extracted)
     - 3 deg
     - 0.35 deg
     - 0.07 deg
     - 0.40 deg
     - not run
   * - Power (conv, 150 mV, extracted)
     - 0.9 mW at tt
     - 0.613 mW
     - 0.431 mW
     - 0.896 mW
     - 0.41 to 0.91 mW
   * - Projection angle error at DC (array, extracted)
     - 1 deg
     - 0.12 deg
     - 0.12 deg
     - 0.12 deg
     - not run
   * - Projection angle error at 1 MHz, array alone (rotation, extracted)
     - 1 deg
     - 0.132 deg
     - 0.132 deg
     - 0.133 deg
     - not run
   * - Gate-line pole (array, extracted)
     -
     - 5.4 MHz
     - 5.0 MHz
     - 5.9 MHz
     -
   * - Common rotation, input to decision (conv, 150 mV, extracted)
     -
     - 19.0 deg
     - 20.9 deg
     - 17.2 deg
     -
   * - Phase ENOB on transistors, 256 samples (conv, 150 mV, extracted)
     - (3.5 bit on the model)
     - 3.99 bit
     - 4.00 bit
     - 3.99 bit
     -

The phase ENOB here is that of the 256 transistor samples against the ideal quantizer's 4.00 bits. It is printed
for review; the specification judges ENOB on the model, which is not built.

Power at ff_hot is close to 0.9 mW. The specification sets power at typical alone, where it is 0.61 mW. The
bias is close to PTAT, so every branch but the trim reference carries about 45% more at ff_hot than at tt.

The crossings of the ranges (``make crossed``, schematic blocks, recorded in the crossed-corner notes) meet
every block row except the comparator common mode at 1.62 V and 85 C: the P2 and P6 nodes sit at 0.81 to
0.82 V there, under the 0.9 V of the headroom table. The comparators still decide and hold there, and a conv
session at ss, 1.62 V, 85 C gave no code fault and a worst boundary error of 0.72 deg.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Notes
   * - tanphi_bias
     - Weak-inversion beta multiplier, 4.9 uA reference at tt (3.8 to 6.6 uA over corners), loop gain -7.1 dB,
       line sensitivity 0.45 to 0.92 %/V, settles within 1.8 us of the end of a supply ramp with the core's
       blocks as its load (schematic)
   * - tanphi_ref
     - Current-mode bandgap reference: the kit's vertical PNPs (1 and 8 units) and res_high_po at the width of
       the transconductor's degeneration, an lvt NMOS-input OTA loop with 64 to 70 deg of phase margin and 13.8
       to 15.9 dB of gain margin, and a current-limited start-up; settles within 3.9 us (schematic)
   * - tanphi_gm (two)
     - 33.7 kOhm effective degeneration at tt (29.8 to 37.5 over corners), 1.1 to 2.5% from linear at
       400 mV, own offset 1.47 to 1.51 mV sigma over 30 samples a corner (gm bench, which no row runs, by
       ``signoff sim`` at commit 44188e8, schematic)
   * - tanphi_array
     - 260 units of 1.5/8 um, 80 kOhm loads of res_high_po 1.41 um wide, drawn in common centroid in
       218 x 147 um (32,015 um2), 394 devices in the extraction with the ring dummies
   * - tanphi_comp (eight)
     - Each at its node's common mode: 1.30 V on P0 and P4 and 1.11 V on P2 and P6 at tt (1.19 and 1.03 V at
       ss_cold); decision on 1 mV within 2.8 ns at the sign-off corners and 4.1 ns at ss, 1.62 V, 85 C
   * - tanphi_dac (two)
     - NMOS sink units of three 1/20 um devices in series (about 0.5% sigma a unit), a 24-unit master fed
       from the reference, step 2.21 mV input-referred

Layout
------

.. figure:: tanphi_array_layout.png

   The mirror array and its loads as ``make layout`` draws them (``make layout-figure``). The 288 node units
   sit in common centroid inside a ring of dummy units, with the gate lines and node tracks on straight
   shielded tracks, and the 16 loads (two 172.77 um strips each) lie side by side above, with a dummy strip at
   each end.

Curves
------

.. figure:: codes.png

   Code against input phase less the common rotation, 256 samples of a 150 mV tone at tt (conv bench, CI run,
   extracted array).

.. figure:: boundaries.png

   Error of each of the 16 boundaries at 150 mV after removing the common rotation, nominal and six mismatch
   samples at each corner (conv bench, CI run, extracted array).

Not yet characterised
---------------------

The model and its ENOB over 150 to 400 mV, the residual offset after calibration and its drift across
temperature, the calibration time, and the logic with its timing are not built. They stand in the project's
open items. Input noise has not been estimated yet.
