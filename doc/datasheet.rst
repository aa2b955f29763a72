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

The logic beside the core (``tanphi_digital``, in ``rtl/``) samples the word on the falling edge, encodes it
into the sector code with single bubbles repaired, and runs the start-up calibration that sets both trim codes.
It goes through the stock OpenROAD flow on sky130hd.

The mirror array with its loads, the comparator and the trim reference are drawn (layout notes). Every figure
below comes from the run that ``.ci/run`` made in a fresh clone of commit a4bb968, unless it says otherwise.
Each figure says where it comes from, block by block:

- *extracted*: the array, the eight comparators and the trim reference from their extraction, the
  transconductors, DACs and bias from their schematics (every converter bench, the startup and the loop
  benches);
- *schematic*: block benches that simulate no drawn block (the bias and transconductor benches);
- *model*: the phase model, whose parameters the model bench takes from the same extracted circuit at each
  corner.

The figures that moved when the comparator and the reference were drawn are set beside those of the schematic
blocks at the end of this datasheet, and every row's two figures in the side-by-side table.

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
     - Comparator word, valid from 4.0 ns after the rising edge at the sign-off corners to the next rising edge
       (comp bench, extracted); read on the falling edge
   * - rst_n
     - logic input
     - Asynchronous reset of the logic, active low; releasing it starts the calibration
   * - code[3:0]
     - logic output
     - Sector code of the word taken at the falling edge, registered on the next rising edge
   * - trim_i[4:0], trim_q[4:0]
     - logic output
     - Trim codes for the DACs (trim_i4 to trim_q0), 16 at reset
   * - cal_done
     - logic output
     - High once both codes are final, 20624 cycles (2.578 ms) after reset on the slowest allowed calibration
       tone, and at most 22112 cycles (2.764 ms) with no tone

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
   * - Calibration tone frequency
     - 968.4 kHz +-5 Hz (0.12105 of the clock within +-5.2 ppm), made from the same crystal as the clock
   * - Calibration tone amplitude
     - 150 to 400 mV differential peak on I and Q, in quadrature, on 0.9 V

Trim
----

The trim codes are static while the converter runs. The start-up calibration finds them on the calibration
tone:

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - Hold-off
     - 2048
     - Both codes at 16 while the bias and the reference settle and a 1 ms supply ramp ends
   * - Windows 1 to 3
     - 3 x (16 + about 2049)
     - Each window settles for 16 cycles, then opens on a rising edge of d4 (I below zero) and of d0 (Q above
       zero), each path on its own, and counts that bit over 248 whole tone periods. A path that reads high
       keeps its trial bit cleared, so one bit of each code is decided a window, from bit 4 down. A window
       with too few sign changes ends after 2304 cycles
   * - Windows 4 and 5
     - 2 x (16 + about 4097)
     - Bits 1 and 0, over 496 whole periods, ending after 4352 cycles at most
   * - Window 6
     - 16 + about 4097
     - The neighbour of each code is counted over 496 periods, and the code whose count lies nearer to half is
       kept (the lower one on a tie)
   * - Done
     -
     - cal_done rises 20624 cycles (2.578 ms) after reset on the slowest allowed tone

The calibration's figures come from the logic with the model's words, in Icarus (logic bench) and Verilator
(trim bench); the DAC table and own offsets in the trim bench come from the transistors at each corner
(extracted). The trim bench's figures come from ``signoff sim signoff/tanphi.toml trim`` on commit 056fe82, which
takes the part's own offset at 2.8 mV sigma (the largest of the dac bench's samples in the CI run of a4bb968,
rounded up), in place of 2.6 mV in that CI run, where the residual was 1.29, 1.26 and 1.22 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Calibration time on the slowest allowed 150 mV tone (logic bench)
     - 3 ms
     - 2.578 ms
     -
     -
   * - Residual I and Q offset after trim at 150 mV, worst of 329 cases (trim bench: +-20 mV injected, +-3 sigma
       of own offset, three tones, three start phases, and the tolerance swept in 1 Hz steps)
     - 2 mV
     - 1.62 mV
     - 1.57 mV
     - 1.53 mV
   * - The same on 250 and 400 mV tones, 322 cases with the tolerance swept
     - 2 mV
     - 1.67 mV
     - 1.67 mV
     - 1.59 mV
   * - The 150 mV codes judged at the opposite temperature extreme, same process and supply
     - stretch 2 mV
     - 1.62 mV
     - 1.53 mV
     - 1.58 mV

The logic bench's own cases meet every check: the encoder against the product decode for all 256 words,
calibration of offsets of both signs, d0 and d4 stuck for the first 10 us, no tone at all, reset in the middle
of calibration, and no unknown output after reset. The residual is half a DAC step (1.1 mV) plus the count
error of whole tone periods. That error stays flat within the tone's +-5 Hz and peaks near simple fractions of
the clock (``make tone-scan``, model: 1.31 mV at 968.4 kHz and 5.75 mV 21 Hz above it at 400 mV), so the tone
must be made from the clock's crystal. The trim bench takes 0.49 mV of input noise at every corner, the least
of the three corners' estimates, because less noise dithers the count less.

The DAC figures, input-referred at the sign comparators (extracted, dac bench, 30 fixed-seed samples a
corner):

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
     - 2.214 mV
     - 2.213 mV
   * - Step at -20 C and 85 C, same process and supply
     - 2.0 to 2.4 mV
     - 2.212, 2.212 mV
     - 2.214, 2.213 mV
     - 2.211, 2.213 mV
   * - Step drift from -20 to 85 C
     - stretch 0.7%
     - 0.007%
     - 0.056%
     - 0.074%
   * - Step spread, sigma over mean, I and Q
     - 1%
     - 0.59, 0.59%
     - 0.71, 0.70%
     - 0.51, 0.51%
   * - Largest code step, mean plus 3 sigma, I and Q
     - 2.8 mV
     - 2.33, 2.32 mV
     - 2.35, 2.34 mV
     - 2.32, 2.31 mV
   * - Reach left over 20 mV and the own offset, mean less 3 sigma, worst of four
     - 0 mV
     - 5.42 mV
     - 5.30 mV
     - 5.45 mV

The reach is 15.5 steps, about 34.3 mV either way. The part's own offset at the sign comparators, trip
points included, is 2.16 to 2.72 mV sigma over the 30 samples of each corner (dac bench). The trim bench takes
2.8 mV.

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
     - 0.62 deg
     - 0.68 deg
     - 0.64 deg
     - 4.40 deg (ss_cold)
   * - Boundary shift under 30 mV, 1 ns supply edges, edge swept over the cycle, worst pair (ripple,
       extracted)
     - 3 deg
     - 0.025 deg
     - 0.025 deg
     - 0.68 deg
     - not run
   * - Power (conv, 150 mV, extracted)
     - 0.9 mW at tt
     - 0.620 mW
     - 0.437 mW
     - 0.905 mW
     - 0.41 to 0.92 mW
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
     - 19.2 deg
     - 21.1 deg
     - 17.3 deg
     -
   * - Phase ENOB, worst of 150, 250 and 400 mV tones (model)
     - 3.5 bit (stretch 3.8 at tt)
     - 3.996 bit
     - 3.996 bit
     - 3.996 bit
     - not run
   * - Model against transistors on the worst boundary error at 150 mV (conv, extracted, and model)
     - 1.5 deg
     - 0.040 deg
     - 0.008 deg
     - 0.003 deg
     - 0.809 deg (tt)
   * - Input noise, I and Q each, input-referred, 500 Hz to 1 GHz (model bench, ``.noise``, an estimate)
     -
     - 0.54 mV rms
     - 0.49 mV rms
     - 0.60 mV rms
     -
   * - Comparator noise at the node, each decision, over its integration time (model bench, ``.noise`` of the
       input pair, an estimate)
     -
     - 0.30 mV rms
     - 0.25 mV rms
     - 0.36 mV rms
     -
   * - Boundary shift at 150 mV for a static 15 mV supply step, node levels and trip points (model)
     -
     - 0.0004 deg
     - 0.0007 deg
     - 0.0004 deg
     -
   * - Phase ENOB on transistors, 256 samples (conv, 150 mV, extracted)
     -
     - 3.99 bit
     - 4.00 bit
     - 3.97 bit
     - 3.89 bit (ss_cold)

The model's ENOB is taken on 8192 samples of a tone with the input noise above, the measured trip points,
offsets, gains and weights, the DAC table at the calibrated codes, and the supply ripple of the specification
on the node levels and the comparators' trip points. Its worst tone is 150 mV at every corner. The transistor
ENOB is that of the 256 samples of the conv bench's tone, printed for review. Input noise is about 0.2 deg rms
at 150 mV. The comparators' own noise enters the model as an estimate: ``.noise`` of the input pair at the
operating point of its integration phase, weighted over the comparator's own integration time (0.87 to
1.73 ns), 0.25 to 0.36 mV rms at the node, about 0.1 deg at 150 mV. It leaves out the latch, the reset
switches, kT/C noise and the folding of the clocked circuit's noise. The model's static supply term predicts
boundary shifts under 0.001 deg, while the ripple bench measures 0.023 deg for the ripple's levels alone, its
own resolution, and up to 0.68 deg with the ripple's edges, which the static term does not cover.

The model agreement compares each conv session's transistors with a model built apart from the session's
trim, with its own DAC table, own offsets and codes from the session's operating points and the session's trip
points. In one mismatch sample at tt the model picked the other code of a near tie on I (14 against the trim
search's 13, whose residual at P4 is 1.61 mV, near half a step), which gives the 0.809 deg.

Power at ff_hot is 0.905 mW, over 0.9 mW, and up to 0.920 mW in its mismatch samples. The specification sets
power at typical alone, where it is 0.620 mW. The bias is close to PTAT, so every branch but the trim reference
carries about 45% more at ff_hot than at tt.

The crossings of the ranges (``make crossed``, schematic blocks, recorded in the crossed-corner notes, run
before the comparator and the reference were drawn) meet every block row. At 1.62 V and 85 C the P2 and P6 nodes sit at 0.81 to 0.82 V, where the comparator pair keeps
43 mV (ss) and 54 mV (ff) of vgs over vth halfway through integration. Six mismatch samples at ss, 1.62 V,
85 C (``make crossed-mismatch``, extracted array, schematic comparators and reference) gave no code fault, a
worst boundary error of 2.83 deg, a model agreement within 0.098 deg and reach margins of 4.00 mV at the least.
Neither target was rerun with the drawn comparator and reference.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Notes
   * - tanphi_bias
     - Weak-inversion beta multiplier, 4.9 uA reference at tt (3.8 to 6.6 uA over corners), loop gain -7.1 dB,
       line sensitivity 0.45 to 0.92 %/V, settles within 1.8 us of the end of a supply ramp with the core's
       blocks as its load (startup bench: bias schematic, reference extracted)
   * - tanphi_ref
     - Current-mode bandgap reference: the kit's vertical PNPs (1 and 8 units) and res_high_po 1.41 um wide,
       the width of the transconductor's degeneration, an lvt NMOS-input OTA loop and a current-limited
       start-up. Drawn in 177.9 x 152.1 um: the PNPs in a 3 x 3 common centroid, R1A and R1B interleaved about
       R0, the OTA pair in common centroid (layout notes)
   * - tanphi_gm (two)
     - 33.7 kOhm effective degeneration at tt (29.8 to 37.5 over corners), 1.1 to 2.5% from linear at
       400 mV, own offset 1.47 to 1.51 mV sigma over 30 samples a corner (gm bench, which no row runs, by
       ``signoff sim`` at commit 44188e8, schematic)
   * - tanphi_array
     - 260 units of 1.5/8 um, 80 kOhm loads of res_high_po 1.41 um wide, drawn in common centroid in
       218 x 147 um (32,015 um2), 394 devices in the extraction with the ring dummies
   * - tanphi_comp (eight)
     - Each at its node's common mode: 1.30 V on P0 and P4 and 1.11 V on P2 and P6 at tt (1.19 and 1.03 V at
       ss_cold); decision on 1 mV within 2.7, 4.0 and 2.1 ns at tt, ss_cold and ff_hot, 2.0 to 2.3 uA each
       (comp bench, extracted). Drawn in 11.0 x 25.5 um about the clock axis, the input pair crossed in common
       centroid with end dummies (layout notes)

Layout
------

The mirror array with its loads, the comparator and the trim reference are drawn; the layout notes describe
each drawing and its matching, and hold the pictures. Each drawn block's own row, on its extraction alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Projection angle error at 1 MHz, array alone (rotation, ``signoff/tanphi_array.toml``)
     - 1 deg
     - 0.132 deg
     - 0.132 deg
     - 0.133 deg
   * - Comparator trip point with nominal devices, larger of rising and falling ramps, VDD less 0.40 to 0.85 V
       (trip, ``signoff/tanphi_comp.toml``)
     - 0.5 mV
     - 0.099 mV
     - 0.067 mV
     - 0.128 mV
   * - Reference loop phase margin, reference alone (ref_loop, ``signoff/tanphi_ref.toml``)
     - 45 deg
     - 66.9 deg
     - 63.5 deg
     - 69.9 deg

Curves
------

.. figure:: codes.png

   Code against input phase less the common rotation, 256 samples of a 150 mV tone at tt (conv bench, CI run
   of a4bb968, extracted).

.. figure:: boundaries.png

   Error of each of the 16 boundaries at 150 mV after removing the common rotation, nominal and six mismatch
   samples at each corner (conv bench, CI run of a4bb968, extracted).

.. figure:: enob.png

   Phase ENOB against tone amplitude at each corner, the specification's range shaded (model, with the
   parameters of the model bench in the CI run of a4bb968).

.. figure:: calibration.png

   Trim codes after reset on a 150 mV tone with 20 mV injected on I and Q (logic bench, CI run of a4bb968).

.. figure:: residual.png

   Residual offset after trim against the injected offset, 651 cases at each corner (trim bench, ``signoff
   sim`` of 056fe82: model with the logic, DAC tables from the extracted circuit).

Logic
-----

``tanphi_digital`` through the stock OpenROAD flow on sky130hd (``flow`` bench, routed, timed by our own
OpenSTA run with the flow's parasitics, one view at a time, 5% derate):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow (ss_n40C_1v60)
     - fast (ff_n40C_1v95)
   * - Setup slack at 8 MHz
     - 0 ns
     - 40.656 ns
     - 41.677 ns
   * - Hold slack
     - 0 ns
     - 0.802 ns
     - 0.178 ns
   * - Violations after detailed routing
     - 0
     - 0
     -

It has 1609 cells, 162 of them registers, in 13165 um2 of cell area on a 173.8 um square die (flow notes). In the six
nominal converter sessions (three corners, 150 and 400 mV) the encoder runs in Icarus through ngspice's d_cosim
on the comparators' outputs, and its codes agree with the product decode in every sample
(``encoder_mismatches`` 0). The mismatch sessions, judged on boundaries, power and agreement, run without it.

Drawn comparator and reference against their schematics
---------------------------------------------------------

The CI run of commit a4bb968 sets every figure beside a ``signoff run`` of commit 81bd05c on the same machine,
whose comparators and reference were simulated from their schematics (``figures_drawn_blocks.rst``, generated
by ``tanphi.side_by_side``). Between the two, the reference and the transconductor's degeneration moved to
res_high_po 1.41 um wide with their resistance kept, and the converter sessions began to simulate exactly
parallel transistors as one instance each. The figures that moved:

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic blocks
     - Drawn blocks
     - Why
   * - Delay of a 1 mV decision, tt, ss_cold, ff_hot (comp)
     - 1.77, 2.78, 1.39 ns
     - 2.66, 4.01, 2.12 ns
     - The drawn comparator carries 5 to 7 fF of wiring on outn, outp, midn and midp (layout notes), which the
       pair must discharge and the latch regenerate.
   * - Comparator current at tt (comp); power at tt (conv)
     - 1.48 uA; 0.614 mW
     - 2.02 uA; 0.620 mW
     - The same wiring is charged and discharged every cycle.
   * - Worst boundary error at 150 mV, nominal (conv)
     - 0.71 deg (ss_cold)
     - 0.68 deg (ss_cold)
     - Trip points in the circuit moved by up to 0.19 mV (comparators 0 and 2 at tt), with the drawn
       comparators' kick and timing.
   * - Worst boundary error over the 18 mismatch sessions (conv)
     - 3.03 deg, mean 2.26 deg
     - 4.40 deg, mean 2.40 deg
     - Every sample is a new draw: the extraction and the merged units change how many draws ngspice makes and
       in what order. The trip points' spread over the sessions went from 1.84 to 2.05 mV rms. The pair's
       2.5 um fingers take about 7% more threshold mismatch in the kit than one 10 um device.
   * - Boundary shift under the supply ripple, worst pair (ripple)
     - 0.40 deg (ff_hot)
     - 0.68 deg (ff_hot)
     - The shift is a jump of the flip by steps of the bench's 0.047 deg grid where one swept edge lands inside
       a decision. We attribute the larger jump at ff_hot to the slower decision; at tt and ss_cold every pair
       now reads the bench's resolution.
   * - Model agreement over the mismatch sessions (conv)
     - 0.578 deg (ss_cold)
     - 0.809 deg (tt)
     - A near tie of the trim code in a new draw (above).
   * - Comparator pair's headroom at ss_cold (headroom)
     - 63.2 mV
     - 69.4 mV
     - The drawn pair integrates longer (its drains fall to VDD/2 in 2.10 ns against 1.50 ns), and the bench now
       reads vgs at the fingers' terminals (63.4 mV on the schematic).
   * - Comparator noise estimate at tt (model)
     - 0.37 mV rms
     - 0.30 mV rms
     - Its integration time grew from 0.56 to 1.04 ns at P0.
   * - Reference loop phase margin at ss_cold (ref_loop)
     - 64.0 deg
     - 63.5 deg
     - 904 fF of wiring on vgp beside its 20.4 pF of gates.
   * - Trim reach left, worst of four (dac)
     - 6.26 mV
     - 5.30 mV
     - New draws: the own offset's spread on Q went from 2.31 to 2.41 mV sigma to 2.64 to 2.72 mV.

Not characterised
-----------------

- The comparators' latch, reset and kT/C noise and the folding of their clocked noise (the model's comparator
  noise is the input pair's over its integration time, an estimate).
- Mismatch in the model bench and the trim bench, which run at the nominal circuit of each corner. The trim
  bench covers the own offset at +-3 sigma (2.8 mV) instead.
- The transconductors, the DACs and the bias are simulated from their schematics with estimated wire loads;
  only the array, the comparators and the trim reference are drawn.
- The crossed corners and the six mismatch samples at 1.62 V and 85 C with the comparator and the reference
  drawn: their last runs had both from schematics.
