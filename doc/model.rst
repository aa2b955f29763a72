Phase model
===========

The phase model (``tanphi.model``) turns block figures of one corner into the converter's words on a tone,
and gives the phase ENOB that the specification judges on it. Each projection at its node is

    P_k = gain_i w_i[k] (I + offset_i + DAC_i) + gain_q w_q[k] (Q + offset_q + DAC_q) + o_k

and comparator k sets its bit where P_k exceeds its trip point. The trip point moves with the supply by its
own sensitivity, and input noise is added to I and Q on every sample. The trim codes are those an exact
calibration ends on: the codes that leave the least offset at comparators 4 and 0, trip points included.

Parameters
----------

The ``model`` bench (``tanphi.characterise``) loads the whole core once a corner, with the extracted array and
the other blocks from their schematics, and fills every parameter in that one session.

.. list-table::
   :header-rows: 1

   * - Parameter
     - How it is measured
   * - DAC steps, signed (``steps_i``, ``steps_q``)
     - The dac bench's step table: operating points at code 0 and at each single bit, divided by the input to
       P4 (I) and P0 (Q) gain.
   * - Transconductor gains (``gain_i``, ``gain_q``)
     - Operating points at +-10 mV of I and of Q, at the trimmed codes: gate-line volts per input volt.
   * - Array weights (``weights_i``, ``weights_q``)
     - The same points: each node's change over its own gate line's change. Gains and weights together give
       each projection's amplitude and angle.
   * - I and Q offsets, projection offsets (``offset_i``, ``offset_q``, ``projection_offsets``)
     - The node levels with no input at the trimmed codes. P4 and P0 give the I and Q offsets, less the DAC
       level. What every other node carries beyond them is its own offset. The result is checked against the
       dac bench's trip search at code 15 (within 0.5 mV).
   * - Trip points (``trips``)
     - Each comparator's flip bisected in static phase at 150 mV on runs of one decision from latches held
       high, in windows that widen from +-2.8 to +-45 deg on one grid of 0.044 deg. The trip point is the
       projection at the flip a period after an earlier decision, as the converter session reads it.
   * - Supply sensitivity (``supply``)
     - Node levels with no input at VDD +-50 mV. A node that rises with VDD counts as a trip point that falls.
   * - Input noise (``input_noise``)
     - An estimate from ``.noise`` at P4 (I) and P0 (Q), from 500 Hz to 1 GHz, divided by the gain at 500 Hz.
       The larger of the two is used.

Noise is the one figure taken with the sparse solver, because KLU breaks ``.noise``. The circuit is loaded
again for it with the nodesets of the trimmed operating point, and the comparators are in reset (clock low).
The bench fails if any device shows a negative or unfinished noise density, if the projection loads make no
noise, or if the noise run's gain differs from the operating points' by more than 5%.

The comparators' own noise is a clocked effect that ``.noise`` cannot see, so ``comparator_noise`` stays at
zero. The supply figure covers the node levels alone: the comparators' trip points are not bisected again at
the moved supply.

Results
-------

Figures from ``signoff sim signoff/tanphi.toml model --corner CORNER``, nominal (no mismatch sample), model
fed by the extracted array and schematic blocks. The CI run of commit a9fe081 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Phase ENOB, worst of 150, 250 and 400 mV (model)
     - 3.996 bit
     - 3.997 bit
     - 3.995 bit
   * - Worst boundary error at 150 mV (model)
     - 0.67 deg
     - 0.65 deg
     - 0.68 deg
   * - Worst trip point
     - 0.30 mV
     - 0.30 mV
     - 0.31 mV
   * - Input noise, estimate
     - 551 uV rms
     - 495 uV rms
     - 612 uV rms
   * - Load share of the output noise
     - 5.5%
     - 5.7%
     - 5.4%
   * - Worst projection angle error
     - 0.12 deg
     - 0.12 deg
     - 0.12 deg
   * - Worst supply sensitivity at a node
     - 0.05 mV/V
     - 0.17 mV/V
     - 0.04 mV/V
   * - CPU time of the bench
     - 323 s
     - 264 s
     - 206 s

The tt figures come from the run with the final +-45 deg trip search, and the first tt run with the
+-12 deg search gave the same ENOB to 0.001 bit. CPU times are from runs that shared the machine with other
work. With the planted transconductor fault (``tests/cases/gm_folding_resistor.patch``) the same runs give an
input offset of 65.9, 57.5 and 77.2 mV on I and Q, trim codes at 31, and a phase ENOB of 2.91, 3.24 and
2.53 bit at tt, ss_cold and ff_hot. The fault is now judged on the transconductor alone, by the row
``gm_offset`` of the gm bench (65.6, 57.2 and 76.9 mV against 1 mV), which takes seconds where the model bench
took minutes at every corner.

The noise comes mostly from the transconductors' tail sources and gate-line diodes and from the 13 to 18 array
units on each node, and at 150 mV it is about 0.2 deg rms. The boundary error at 150 mV comes mostly from
the offset that the trim leaves (0.91 mV on I and 1.03 mV on Q at tt, under half a DAC step), with the
integer weights' angle error of 0.12 deg on top.

Use in a converter session
--------------------------

Each conv session at 150 mV builds the model a second time, apart from its own trim, and compares it with its
transistors. Twelve operating points of the session's circuit give the model its DAC table (code 0, each bit
alone, and +10 mV on I and Q), its own offsets at the sign comparators, the codes that those offsets pick
(``characterise.nearest_code``, as in the model bench), and at those codes the gains, weights and offsets. The
session's circuit is then set back to the codes of its own trim search for the tone. Only the trip points are
shared, because the specification adds them to the transistor boundaries too, and a second trip search would
cost about 2 CPU-minutes a session.

``agree_deg`` is the model's worst boundary error at its own codes less the transistors' worst, in magnitude,
and ``agree_each_deg`` the largest difference boundary by boundary. The rows ``model_agreement`` (nominal,
every corner) and ``model_agreement_mismatch`` (six samples at each corner) judge ``agree_deg``. The session
also prints the model's codes and own offsets beside the trim search's codes. Where the two pick different
codes, the model's boundaries carry the other code's offset, which is what the model bench's ENOB would see.
