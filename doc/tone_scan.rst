Calibration tone
================

The start-up calibration decides each trim bit from the sign of a count. Over 2048 samples it counts d4
(I below zero) and d0 (Q above zero), and an offset e moves the share of a uniform-phase tone on one side to
1/2 + asin(e/A)/pi. The count is only that share when the sampled phases spread evenly. A tone near a
simple fraction of the 8 MHz clock leaves a comb of phases, and even a well-spread tone leaves a few counts of
error. At 150 mV one count is 0.23 mV at the input. The residual budget gives the count 0.4 mV beside half a
step (1.1 mV) and noise.

Method
------

The scan runs on the model's tone (``make tone-scan``, about 40 s on one core). For each tone frequency it
takes 64 start phases and I offsets over the DAC's reach (+-34 mV, 0.25 mV steps), counts a window's d4, and
compares the count with that of a uniform-phase tone. The error is referred to the input as the offset that
the count implies less the true offset. We report the worst over start phases and offsets, both over the whole
reach and within 3.5 mV of zero, where a window's decision can go either way. Noise is left out, so the figure
is the count's own error.

The coarse scan covers 0.80 to 1.15 MHz in 100 Hz steps, and a fine scan covers +-500 Hz around the model's
tone in 20 Hz steps.

Results
-------

Model, 150 mV tone, ``make tone-scan``:

.. list-table::
   :header-rows: 1

   * - Tone
     - Error within 3.5 mV of zero
     - Error over the reach
   * - 968.4 kHz (0.12105 of the clock), the model's tone
     - 0.381 mV (1.65 counts)
     - 0.467 mV (2.07 counts)
   * - 956.9 kHz, least between 0.90 and 1.05 MHz
     - 0.341 mV
     - 0.510 mV
   * - +-500 Hz around 968.4 kHz, median, 90% and worst
     - 0.72, 1.33 and 2.51 mV (at +20 Hz)
     -
   * - +-150 kHz around 968.4 kHz, median, 90% and worst
     - 0.96, 2.14 and 30.1 mV (888.8 kHz, near 1/9)
     -

.. image:: tone_scan.png

The tone stays at 0.12105 of the clock (968.4 kHz). It is among the lowest points near 1 MHz, and the least
one (956.9 kHz) is lower by 0.04 mV, which is a fifth of a count.

Frequency tolerance
-------------------

The count error is not flat anywhere in the band. It is the discrepancy of 2048 points on the circle, which
changes on a scale of the clock over 2048 squared, so it moves several times over within tens of hertz. The
model's tone reads 0.38 mV, and 20 Hz above it reads 2.51 mV. No run of 20 Hz steps around the tone stays
within 0.4 mV, and only 0.3% of the tones within +-150 kHz do.

The LE carrier may sit +-150 kHz off, drift included (Bluetooth Core Specification, Vol 6 Part A, radio
frequency tolerance), and a received tone's IF moves with it. Across that band the count error has a median of
0.96 mV and reaches 30 mV near 1/9 and 1/8 of the clock. The calibration therefore cannot run on a tone whose
frequency is only known to the IF tolerance. The tone must be made from the same crystal as the converter's
clock, so that its ratio to the clock is exact, and its frequency is part of the datasheet.

Residual after calibration
--------------------------

The trim bench (row ``residual_offset``, every corner) calibrates 252 parts in Verilator under cocotb, with the
model's words and the DAC table and own offsets measured on the transistors at the corner (extracted array,
other blocks schematic). The cases cover injected offsets up to +-20 mV, the own offset at +-3 sigma (2.6 mV
sigma), three start phases, and the model's tone with tones 100 Hz either side of it, which stand for the
typical count error of the fine scan. The model's input noise is 0.65 mV rms, the model bench's largest
estimate.

.. list-table::
   :header-rows: 1

   * - Figure (CI run of commit a9fe081)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Residual I and Q offset, worst
     - 2 mV
     - 1.46 mV
     - 1.48 mV
     - 1.70 mV
   * - Residual on the model's tone alone
     -
     - 1.31 mV
     - 1.31 mV
     - 1.25 mV
   * - Judged at the opposite temperature
     - stretch 2 mV
     - 1.51 mV (-20 and 85 C)
     - 1.52 mV (85 C)
     - 1.69 mV (-20 C)

No code reached a rail, and every calibration took 14432 cycles. The residual is half of the local step
(1.11 mV) plus the count error. The worst cases come from the tones 100 Hz off the model's, so a tone that
keeps only an approximate ratio to the clock leaves 0.3 to 0.5 mV of margin, and one near a spike of the
scan does not fit. With 0.3 mV of input noise the first cut of the bench left 1.81 mV at tt: noise spreads
the counted phases and lowers the count error. Each run took 220 to 240 s of CPU, 50 to 70 s of it in
ngspice.
