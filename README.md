# Tanphi

Tanphi is a 4-bit zero-crossing phase-domain ADC for the Bluetooth Low Energy receiver of a wearable patch,
built as SKY130 transistor-level IP for 1.62 to 1.98 V and -20 to 85 C. It turns the low-IF I and Q outputs of
the channel filter, a constant-envelope tone near 1 MHz of 150 to 400 mV differential peak, into a 16-sector
phase code at 8 MS/s. Two transconductors drive the gate lines of a weighted NMOS mirror array, which forms the
eight projections P_k = Q cos(k 22.5 deg) - I sin(k 22.5 deg) on res_high_po loads. Eight StrongARM
comparators turn them into a circular thermometer word, and two 5-bit current DACs at the transconductor
outputs trim the I and Q offsets.

```
I+ I- -- 2k, 1p --> tanphi_gm (I) --(gip gin)--+                    +--> p0p p0n --> tanphi_comp 0 --> d0
Q+ Q- -- 2k, 1p --> tanphi_gm (Q) --(gqp gqn)--+--> tanphi_array ---+--> ...                       --> ...
                    tanphi_dac (I) --> gip gin  |                    +--> p7p p7n --> tanphi_comp 7 --> d7
                    tanphi_dac (Q) --> gqp gqn  |
tanphi_bias --> transconductors, DACs           clk --> clkbuf_2 --> clkbuf_8 --> comparators 0 to 7
```

The first cut of the whole converter is built and simulated on transistors. The model, the calibration and
encoder logic, and the drawn array are not built yet; they stand in `signoff/pending`.

## Results

Figures from the `signoff run signoff/tanphi.toml` that `.ci/run` made in a fresh clone of commit c18c178,
all from the schematic (transistors with estimated wire loads, no layout). Limits are the specification's.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typical: code faults at typical, 150 and 400 mV | 0 | 0 | tt | schematic |
| function_corners: code faults at every corner, 150 and 400 mV | 0 | 0 | every corner | schematic |
| boundary_error: worst boundary error at 150 mV | 10 deg | 0.554 deg | ff_hot | schematic |
| boundary_error_mismatch: the same over 6 fixed-seed samples a corner | 10 deg | 3.454 deg | ff_hot, sample 5 | schematic |
| boundary_error_stretch (gates nothing) | 6 deg | 3.454 deg | ff_hot, sample 5 | schematic |
| ripple_shift: boundary shift under a 30 mV, 1 ns-edge supply ripple | 3 deg | 0.398 deg | tt | schematic |
| power at typical | 0.9 mW | 0.624 mW | tt | schematic |
| array_angle: projection angle error | 1 deg | 0.120 deg | every corner | schematic |
| bias_startup: settling after the end of a 1 us or 1 ms ramp | 10 us | 0.454 us | ss_cold | schematic |
| bias_loop_stability: peak loop gain | -3 dB | -7.16 dB | ss_cold | schematic |
| residual_offset, calibration_time, enob, enob_stretch, model_agreement | | not measured | | model and logic not built (open) |
| logic_bench, logic_reset, flow_routed, flow_setup_slack, flow_hold_slack | | not measured | | logic not built (open) |

The project's own rows, from the same run:

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| comparator_holds: q or qb moving during reset | 0 | 0 | every corner | schematic |
| headroom: least device margin at 400 mV | 0 mV | 53.5 mV | ss_cold | schematic |
| bias_started: current after each ramp against the conducting point | 10 % | 0.0001 % | ss_cold | schematic |
| bias_reference: conducting reference current | 2.5 uA | 3.88 uA | ss_cold | schematic |
| bias_line: output current against supply | 5 %/V | 2.17 %/V | ss_cold | schematic |
| trim_polarity: trim codes ending on a rail | 0 | 0 | every corner | schematic |

The run ends in `SIGNOFF OPEN`: every row that was measured is met, and what is not built stands in
`signoff/pending`. It is not signed off.

## Tools

The project needs the sign-off command `signoff`, which judges every row of `signoff/tanphi.toml` over the
corners and the mismatch set. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in `signoff/pending`.

It also needs ngspice 45 with its shared library (libngspice), xschem, the sky130A PDK under `$PDK_ROOT`,
GNU make and Python 3.10 or newer. `make` installs the Python packages (numpy, matplotlib, pytest).

## Commands

| Command | What it does |
|---|---|
| `make demo` | Sets up, netlists the schematics, and runs the whole converter at typical on a 150 mV tone: trim search, trip points, 16 settling and 256 tone cycles. It prints the figures and every code, and writes `build/demo/codes.png`, the code against input phase. About 13 CPU-minutes. |
| `make check` | Sets up, netlists, runs the unit tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. This is what CI runs (`.ci/run`). |
| `make review-offset` | Plants a 20 mV offset on comparator 3 in a copy of the project and runs the converter bench there. |

## Files

| Path | Contents |
|---|---|
| `xschem/` | The five leaf blocks as xschem schematics |
| `spice/tanphi_core.spice` | The converter core above the leaves, with clock buffers and wire loads |
| `benches/` | ngspice decks and the bench circuit of the converter sessions |
| `src/tanphi/` | Python: decoding, boundaries, ENOB, the trim rule, and the converter sessions |
| `tests/` | Unit tests of the Python code, with their inputs in `tests/cases/` |
| `signoff/` | Sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failures and run times |
