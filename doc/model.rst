Phase model
===========

The phase model (``tanphi.model``) turns block figures of one corner into the converter's words on a tone,
and gives the phase ENOB that the specification judges on it. Each projection at its node is

    P_k = gain_i w_i[k] (I + offset_i + DAC_i) + gain_q w_q[k] (Q + offset_q + DAC_q) + o_k

and comparator k sets its bit where P_k exceeds its trip point t_k. Input noise is added to I and Q on every
sample, and each comparator adds its own noise to its node on every decision. Under a supply step dV the
trip point becomes t_k + s_k dV, where s_k is the supply term below. The trim codes are those an exact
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
   * - Supply term (``supply``)
     - Node levels with no input at VDD +-50 mV, and the trip points of the comparators alone at VDD +-15 mV
       (see below).
   * - Input noise (``input_noise``)
     - An estimate from ``.noise`` at P4 (I) and P0 (Q), from 500 Hz to 1 GHz, divided by the gain at 500 Hz.
       The larger of the two is used.
   * - Comparator noise (``comparator_noise``)
     - An estimate from ``.noise`` of the comparator alone at the operating point of its integration phase,
       integrated over its own integration time (see below). The largest of the comparators is used.

The input noise is taken with the sparse solver, because KLU breaks ``.noise``. The circuit is loaded again
for it with the nodesets of the trimmed operating point, and the comparators are in reset (clock low).
The bench fails if any device shows a negative or unfinished noise density, if the projection loads make no
noise, or if the noise run's gain differs from the operating points' by more than 5%.

Comparators alone
-----------------

The comparator's noise and its trip point at a moved supply are taken from the comparators alone, after the
converter's own analyses and in the same ngspice session. Each comparator is driven as in the core: the
clock comes from the 8 MHz source through 500 Ohm, a clkbuf_2 and a clkbuf_8 on the comparator's own supply
and 30 fF of star wire, and each input sits behind 80 kOhm and 150 fF (the projection load, the extracted
node and its wire) at the common mode that the core gives its node. The nodes with equal unit counts share
one common mode (P0 and P4, P1, P3, P5 and P7, P2 and P6), so one comparator stands for each of the three
classes, and the bench fails if the members of a class sit more than 1 mV apart. The common modes come from
the core's operating points at VDD +-50 mV, interpolated to the supply of each run.

Comparator noise (an estimate)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the comparator's noise is an estimate. In the integration phase the
input pair discharges its drain nodes (midn, midp) with a current set by the input, and regeneration starts
when either cross-coupled NMOS of the latch reaches its threshold. The integration time T_int is taken from
a transient of one decision at zero input: from the comparator's clock crossing VDD/2 to the first moment at
which V_gs - V_th of either latch NMOS crosses zero, with V_th read from the device in the same run.

``.noise`` then runs on the comparator with the clock held high, its inputs driven from ideal sources at the
node's common mode (the projection loads' noise is in the input noise already), the pair's drains held at VDD less half the latch threshold (the middle of their fall in that phase) and the
latch outputs held at VDD. The output is the difference of the drain currents, and G is its gain from the
differential input at 500 Hz. An integrator of length T_int weights a density by sinc^2, whose noise
bandwidth is 1/(2 T_int) for white noise, so the input-referred noise at the node is

    v_n^2 = integral from 500 Hz of (S_out(f) / G^2) sinc^2(f T_int) df

with sinc(x) = sin(pi x) / (pi x). The sweep runs to 100 GHz (about 100 / T_int), and the white tail above it
is added in closed form. Noise below 500 Hz is left out, as for the input noise. The bench prints each
class's noise and integration time, and ``comparator_noise_uv`` and ``integration_ps`` for the noisiest.

The estimate leaves out:

- the latch's own noise in regeneration, the reset switches' noise and the kT/C noise left on the drain nodes
  at the end of reset;
- the change of the pair's gm and current over the integration phase, which is taken at one point;
- the folding of the clocked system's noise, beyond the sinc^2 of one integration.

Supply term
~~~~~~~~~~~

The supply term of comparator k is the shift of its effective trip point per supply volt,

    s_k = dt_k/dV - dP_k/dV

where dP_k/dV is the node's own shift, from the node levels at VDD +-50 mV, and dt_k/dV is the shift of the
comparator's trip point, from the comparators alone at VDD - 15 mV and VDD + 15 mV (half the specification's
30 mV ripple either way). A node that rises with the supply meets its trip point earlier, as a trip point that
falls would, so the node part enters with a minus sign. Each supply has its own comparators and clock
buffers, the input common mode follows the node's, and one bisection finds every trip point at once: 14
halvings of +-2 mV on runs of one decision from latches held high, read 8 ns after the clock edge, with
trtol = 1 and reltol = 1e-4. Each trip point is known to 0.24 uV, so dt_k/dV to 8 uV/V.

The predicted ripple shift is the worst shift of the 16 boundaries at 150 mV when the supply steps by
+-15 mV,

    dphi_k = asin((t_k + s_k dV - o_k) / (A R_k)) - asin((t_k - o_k) / (A R_k))

with o_k the node's offset at the trimmed codes, A the amplitude and R_k the projection's size. The bench
prints it whole and with the node part and the trip part alone (``ripple_shift_deg``,
``ripple_shift_node_deg``, ``ripple_shift_trip_deg``), and each comparator's trip shift
(``trip_shift_pK_mv_per_v``). It is a static figure: the ripple bench's
edges, which move the flips through the regeneration and the node settling, are not in it.

Results
-------

Figures from the model bench in the CI run of commit 71259c0 (``.ci/run`` in a fresh clone), nominal (no
mismatch sample), model fed by the extracted array and schematic blocks. The comparator rows come from the
comparators alone, on their schematic. The first runs of the two comparator terms (``signoff sim
signoff/tanphi.toml model`` at commit 9090b6f) printed the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Phase ENOB, worst of 150, 250 and 400 mV (model)
     - 3.9959 bit
     - 3.9964 bit
     - 3.9961 bit
   * - Worst boundary error at 150 mV (model)
     - 0.68 deg
     - 0.65 deg
     - 0.67 deg
   * - Worst trip point
     - 0.29 mV
     - 0.29 mV
     - 0.48 mV
   * - Input noise, estimate
     - 551 uV rms
     - 495 uV rms
     - 612 uV rms
   * - Load share of the output noise
     - 5.5%
     - 5.7%
     - 5.4%
   * - Comparator noise at the node, estimate (P0 and P4, P1, P2)
     - 368, 364, 362 uV rms
     - 302, 298, 296 uV rms
     - 448, 443, 441 uV rms
   * - Integration time (P0 and P4, P1, P2)
     - 687, 795, 833 ps
     - 915, 1078, 1142 ps
     - 564, 654, 685 ps
   * - Worst projection angle error
     - 0.12 deg
     - 0.12 deg
     - 0.12 deg
   * - Worst node shift with the supply
     - 0.054 mV/V
     - 0.172 mV/V
     - 0.038 mV/V
   * - Trip shift of the comparators alone (P0 and P4, P1, P2)
     - +0.024, +0.033, +0.033 mV/V
     - +0.033, +0.033, +0.033 mV/V
     - -0.024, +0.008, +0.024 mV/V
   * - Worst supply term
     - 0.062 mV/V
     - 0.157 mV/V
     - 0.050 mV/V
   * - Boundary shift for a 15 mV supply step at 150 mV, whole (node part, trip part)
     - 0.00023 deg (0.00021, 0.00013)
     - 0.00059 deg (0.00067, 0.00013)
     - 0.00019 deg (0.00015, 0.00009)
   * - CPU time of the comparators alone
     - 25 s
     - 29 s
     - 25 s
   * - CPU time of the bench
     - 215 s
     - 241 s
     - 214 s

Against the CI run of commit 35dfddd, which had neither comparator term, the worst ENOB fell by 0.0004,
0.0002 and 0.0001 bit at tt, ss_cold and ff_hot. ``supply_max_mv_per_v`` now holds the whole supply term, and
its node part alone (``node_shift_max_mv_per_v``) equals the old figure. Every other figure that both runs
print is the same. The comparator
noise is about 0.1 deg rms at 150 mV (0.095, 0.078 and 0.115 deg), against 0.19 to 0.23 deg of input noise.
The supply term stays under 0.16 mV/V. The trip shift of the comparators alone is one to four steps of its
8 uV/V resolution, of either sign at ff_hot, so it says only that the trip point moves by about 1 uV or less
for 15 mV of supply.

The ripple bench of the same CI run measured a boundary shift at a held supply level of +-15 mV
(``ripple.shift_level_deg``) of 0.023 deg at every corner and pair, which is the resolution of its bisection,
and a shift with the ripple's edges (``ripple.shift_deg``) of 0.025 to 0.35 deg at tt, 0.025 to 0.075 deg at
ss_cold and 0.26 to 0.40 deg at ff_hot. The model's static prediction of 0.0002 to 0.0006 deg lies under the
first, as it should, and covers none of the second, which comes from the edges' passage through the
regeneration and the node settling.

With the planted transconductor fault (``tests/cases/gm_folding_resistor.patch``) the runs of the bench
before its comparator terms gave an input offset of 65.9, 57.5 and 77.2 mV on I and Q, trim codes at 31, and
a phase ENOB of 2.91, 3.24 and 2.53 bit at tt, ss_cold and ff_hot. The fault is now judged on the transconductor alone, by the row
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
codes, the model's boundaries carry the other code's offset, which is what the model bench's ENOB would see. The session's model carries no
comparator noise and no supply term, because a boundary error at a still supply needs neither.
