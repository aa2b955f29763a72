Calibration tone
================

The start-up calibration decides each trim bit from the sign of a count. Each window opens on a rising edge of
its path's own sign bit (d4 for I, d0 for Q) and closes on the rising edge that ends a fixed number of whole tone
periods. A path reads high when more than half of its window's samples lie right of zero (I) or above it (Q).
An offset e moves that share to 1/2 + asin(e/A)/pi, so near zero one count of an N-sample window is worth
A pi / N of input offset (0.23 mV at 150 mV and 0.61 mV at 400 mV for 2048 samples).

.. list-table::
   :header-rows: 1

   * - Window
     - Decides
     - Tone periods
     - Samples at 968.4 kHz
     - Cycle limit
   * - 1 to 3
     - Bits 4 to 2
     - 248
     - 2049
     - 2304
   * - 4 and 5
     - Bits 1 and 0
     - 496
     - 4097
     - 4352
   * - 6
     - The neighbour of each code
     - 496
     - 4097
     - 4352

Whole periods leave no part of a period in the count, so the count no longer depends on the start phase or on
where the window's end falls in a period. The coarse windows are as long as before, and the three windows that
set the last step are twice as long, so a count near zero is worth 0.31 mV at 400 mV. Each window waits up to
one period for its first sign change, and the I and Q paths close their windows on their own edges. The next
code goes to the DACs when both paths have closed.

A window that sees no rising edge, or too few, ends on its cycle limit and is judged on what it counted, so the
search finishes without a tone. With the 2048-cycle hold-off and 16 settling cycles before each window,
``cal_done`` rises 20630 cycles (2.578 ms) after reset on the tone and after 22112 cycles (2.764 ms) with no
tone at all.

Method
------

The scan runs on the model's tone (``make tone-scan``, 4.1 min on one core). For each tone frequency it takes
start phases and I offsets within 3.5 mV of zero (0.5 mV steps), where a window's decision can go either way,
and counts a window of 496 periods with 0.49 mV rms of input noise on every sample. This is the least of the
three corners' estimates from ``.noise`` (0.495 mV at ss_cold against 0.551 mV at tt and 0.612 mV at ff_hot,
model bench, CI run of commit 35dfddd). Less noise dithers the count less, so the least estimate is the
cautious one. The error is the offset that the count implies, A cos(pi left/total), less the true offset, worst
over start phases and offsets. It includes the noise's own spread over one window, so it is a pessimistic
figure for one decision.

The scans:

- 0.80 to 1.15 MHz in 100 Hz steps at 400 mV, 16 start phases;
- +-500 Hz around 968.4 kHz in 20 Hz steps at 150 and 400 mV, 64 start phases;
- +-25 Hz around 968.4 kHz in 1 Hz steps at 150 and 400 mV, 64 start phases.

Results
-------

Model, windows of 496 periods with noise, ``make tone-scan`` at commit 8ee3ad3:

.. list-table::
   :header-rows: 1

   * - Tone
     - 150 mV
     - 400 mV
   * - 968.4 kHz (0.12105 of the clock), the model's tone
     - 0.57 mV
     - 1.31 mV
   * - +-500 Hz in 20 Hz steps, median and worst
     - 0.64 and 1.80 mV (+20 Hz)
     - 1.20 and 5.40 mV (+20 Hz)
   * - +-25 Hz in 1 Hz steps, median and worst
     - 0.66 and 1.86 mV (+20 Hz)
     - 1.31 and 5.75 mV (+21 Hz)
   * - Contiguous band within 1.5 times the model tone's error
     - -25 to +13 Hz
     - -25 to +13 Hz
   * - +-150 kHz in 100 Hz steps, median and worst
     -
     - 1.19 and 73.0 mV (888.9 kHz, near 1/9)

.. image:: tone_scan.png

For comparison, the former fixed window of 2048 samples read 0.38 mV at 150 mV with no noise on the model's
tone. 2048 samples of that tone are 247.9 periods, so there the two kinds of window count nearly the same
samples.

Frequency tolerance
-------------------

The spikes sit at tones near a fraction of the clock with a small denominator: 23/190 lies 21 Hz above the
model's tone, 19/157 lies 245 Hz below it. Near such a fraction the sampled phases form a comb of 190 or 157
teeth that hardly moves within a window. The count then changes only when a tooth crosses zero, about every
13 mV of offset at 400 mV, and neither longer windows nor whole periods can resolve finer. The error of such a
comb grows with the amplitude, so 400 mV sets the tolerance.

The coarse windows of 248 periods see the comb move half as far as the fine ones, so they are hit further from
the fraction than the scan of 496-period windows shows. With the logic in Verilator at 400 mV (tt DAC table of
the CI run of commit 35dfddd), a tone 9 Hz above the model's left 3.11 mV in one of seven cases, and the tones
up to 8 Hz above it left at most 1.31 mV.

The calibration tone is therefore held to 968.4 kHz +-5 Hz, which is 0.12105 of the clock within +-5.2 ppm. The tone must be made from the same crystal as the converter's clock, so
that the crystal's own tolerance moves both together. A tone known only to the LE carrier's tolerance of
+-150 kHz (Bluetooth Core Specification, Vol 6 Part A, radio frequency tolerance) can fall on a spike of
73 mV.

Residual after calibration
--------------------------

The trim bench (rows ``residual_offset`` and ``residual_offset_amplitudes``, every corner) calibrates 651
parts in Verilator under cocotb, with the model's words and the DAC table and own offsets measured on the
transistors at the corner (extracted array, other blocks schematic). The input noise is 0.49 mV rms at every
corner. The cases are:

- at 150 mV, 252 cases: injected offsets up to +-20 mV, the own offset at +-3 sigma (2.6 mV sigma), three start
  phases, and the model's tone with tones 100 Hz either side of it;
- at 250 and 400 mV, 84 cases each: the same offsets, shifts and start phases on the model's tone;
- at 150, 250 and 400 mV, the tolerance swept from -5 to +5 Hz in 1 Hz steps, each tone with the seven injected
  offsets and a shift and a start phase in turn (77 cases an amplitude).

.. list-table::
   :header-rows: 1

   * - Figure (``signoff sim signoff/tanphi.toml trim --corner CORNER`` at commit 5944a4f)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Residual I and Q offset at 150 mV, worst (``residual_mv``)
     - 2 mV
     - 1.31 mV
     - 1.31 mV
     - 1.25 mV
   * - Residual at 250 mV
     -
     - 1.31 mV
     - 1.31 mV
     - 1.25 mV
   * - Residual at 400 mV
     -
     - 1.58 mV
     - 1.57 mV
     - 1.58 mV
   * - Worst of 250 and 400 mV (``residual_amplitudes_mv``)
     - 2 mV
     - 1.58 mV
     - 1.57 mV
     - 1.58 mV
   * - 150 mV codes judged at the opposite temperature
     - stretch 2 mV
     - 1.36 mV
     - 1.40 mV
     - 1.22 mV
   * - CPU of the bench (ngspice, logic)
     -
     - 243 s (78, 165)
     - 269 s (76, 192)
     - 211 s (48, 163)

No code reached a rail, and every calibration ended within 20630 cycles. The residual is half of the local
step (1.11 mV) plus the count error, and the worst case at 400 mV lies 3 Hz above the model's tone.
