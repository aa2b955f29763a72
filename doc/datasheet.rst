Tanphi datasheet
================

Tanphi converts the I and Q outputs of a low-IF channel filter into a 16-sector phase code at 8 MS/s. Two
folded-cascode transconductors turn I and Q into currents in NMOS diodes, whose gates are the four gate lines of
a mirror array. The array's 260 units, weighted (13, 0), (12, 5), (9, 9), (5, 12), (0, 13), (-5, 12), (-9, 9)
and (-12, 5) in units of Q and -I, form the eight projections P_k = Q cos(k 22.5 deg) - I sin(k 22.5 deg) as
differential voltages on 80 kOhm res_high_po loads. Eight StrongARM comparators decide their signs on the rising
clock edge and hold them through reset, so the word d[7:0] is a circular thermometer code of the sector. Two
5-bit current DACs add (2c - 31) units of trim current at the gate lines.

Every figure below comes from the schematic (transistors with estimated wire loads, no layout) in the signoff
run that ``.ci/run`` made in a fresh clone of commit c18c178, unless it says otherwise. Nothing here comes from the model, which is not built yet.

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
     - Static trim codes, offset binary; a higher code raises I (or Q) by 1.96 mV a code at 27 C
   * - d0 to d7
     - output
     - Comparator word, valid from 3 ns after the rising edge to the next rising edge; read on the falling edge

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
   * - Code faults, 150 and 400 mV (conv)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Worst boundary error at 150 mV (conv)
     - 10 deg (stretch 6)
     - 0.43 deg
     - 0.53 deg
     - 0.55 deg
     - 3.45 deg (ff_hot)
   * - Boundary shift under 30 mV, 1 ns supply edges (ripple)
     - 3 deg
     - 0.40 deg
     - 0.12 deg
     - 0.35 deg
     - not run
   * - Power (conv, 150 mV)
     - 0.9 mW at tt
     - 0.624 mW
     - 0.434 mW
     - 0.922 mW
     - 0.56 to 0.66 mW at tt
   * - Projection angle error (array)
     - 1 deg
     - 0.12 deg
     - 0.12 deg
     - 0.12 deg
     - not run
   * - Gate-line pole (array)
     -
     - 6.4 MHz
     - 5.9 MHz
     - 6.9 MHz
     -
   * - Common rotation, input to decision (conv, 150 mV)
     -
     - 14.0 deg
     - 15.5 deg
     - 12.6 deg
     -
   * - Phase ENOB on transistors, 256 samples (conv, 150 mV)
     - (3.5 bit on the model)
     - 4.00 bit
     - 4.00 bit
     - 4.00 bit
     -

The phase ENOB here is that of the 256 transistor samples against the ideal quantizer's 4.00 bits. It is printed
for review; the specification judges ENOB on the model, which is not built.

Power at ff_hot is above 0.9 mW. The specification sets power at typical alone, where it is 0.62 mW. The bias
is close to PTAT, so every branch carries 34% more at ff_hot than at tt.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Current at tt
     - Notes
   * - tanphi_bias
     - 35 uA
     - Weak-inversion beta multiplier, 5 uA reference, loop gain -7.2 dB at every corner, line sensitivity
       1.1 to 2.2 %/V, starts within 0.45 us of the end of a 1 us or 1 ms supply ramp
   * - tanphi_gm (two)
     - 85 uA each
     - 33 kOhm effective degeneration at tt (30.6 to 35.7 over corners), 1.7% from linear at 400 mV
   * - tanphi_array
     - 130 uA
     - 260 units of 1.5/8 um, 80 kOhm loads, node common mode 1.02 V at tt and 0.95 V at ss_cold
   * - tanphi_comp (eight)
     - 1.2 uA each at 8 MHz
     - 1.8 ns from the clock at 1 mV (2.7 ns at ss_cold); offset about 1.7 mV sigma, estimated from
       trip-point bisections of 12 mismatch seeds at tt outside the project's benches
   * - tanphi_dac (two)
     - 1.8 uA each
     - 59 nA unit, input-referred step 1.96 mV at tt, PTAT (1.69 mV at -20 C, 2.31 mV at 85 C)

Curves
------

.. figure:: codes.png

   Code against input phase less the common rotation, 256 samples of a 150 mV tone at tt (conv bench, signoff
   run, schematic).

.. figure:: boundaries.png

   Error of each of the 16 boundaries at 150 mV after removing the common rotation, nominal and six mismatch
   samples at each corner (conv bench, signoff run, schematic).

Not yet characterised
---------------------

The model and its ENOB over 150 to 400 mV, the residual offset after calibration, the calibration time, the
logic and its timing, and the drawn and extracted array are not built. They stand in the project's open items,
as do the temperature drift of the trim step and the simulation time of the converter bench. Input noise has
not been estimated yet.
