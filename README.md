# Tanphi

Tanphi is a 4-bit zero-crossing phase-domain ADC for the Bluetooth Low Energy receiver of a wearable patch,
built as SKY130 transistor-level IP for 1.62 to 1.98 V and -20 to 85 C. It turns the low-IF I and Q outputs of
the channel filter, a constant-envelope tone near 1 MHz of 150 to 400 mV differential peak, into a 16-sector
phase code at 8 MS/s. Two transconductors drive the gate lines of a weighted NMOS mirror array, which forms the
eight projections P_k = Q cos(k 22.5 deg) - I sin(k 22.5 deg) on res_high_po loads. Eight StrongARM
comparators turn them into a circular thermometer word, and two 5-bit current DACs at the transconductor
outputs trim the I and Q offsets. A bandgap-type reference makes the DACs' step flat over temperature.

```
I+ I- -- 2k, 1p --> tanphi_gm (I) --(gip gin)--+                    +--> p0p p0n --> tanphi_comp 0 --> d0
Q+ Q- -- 2k, 1p --> tanphi_gm (Q) --(gqp gqn)--+--> tanphi_array ---+--> ...                       --> ...
                    tanphi_dac (I) --> gip gin  |                    +--> p7p p7n --> tanphi_comp 7 --> d7
                    tanphi_dac (Q) --> gqp gqn  |
tanphi_bias --> transconductors, tanphi_ref     clk --> clkbuf_2 --> clkbuf_8 --> comparators 0 to 7
tanphi_ref  --> DACs
```

The whole converter is built on transistors and closed over the corners and the mismatch set. The mirror array
with its loads, the comparator and the trim reference are drawn in Magic (`doc/layout.rst`), each signed off on
its own, and every converter bench simulates the extracted array, the eight extracted comparators and the
extracted reference; the transconductors, DACs and bias are simulated from their schematics. The logic beside it
(`rtl/`: the encoder and the start-up calibration) runs under cocotb around the phase model (in Icarus for the
logic bench, in Verilator for the trim bench's 651 calibrations), inside the nominal converter sessions in
Icarus through ngspice's d_cosim, and through the stock OpenROAD flow on sky130hd. The phase
model takes its parameters from transistor simulations of each corner (`doc/model.rst`).

## Results

Figures from the `signoff run` of each configuration that `.ci/run` made in a fresh clone of commit a4bb968
(32.1 minutes on 8 cores of an AMD EPYC; `doc/performance.rst` keeps the run times). In the Source column,
*extracted* means that the bench simulates the extracted array, the eight extracted comparators and the
extracted trim reference, with the transconductors, DACs and bias from their schematics; *schematic* means a
block bench with no drawn block in it. The trim bench's residuals come from `signoff sim` of the trim bench on
commit 056fe82, which takes the part's own offset at 2.8 mV sigma. Limits are the specification's.

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| function_typical: code faults at typical, 150 and 400 mV | 0 | 0 | tt | extracted, encoder in Icarus |
| function_corners: code faults at every corner, 150 and 400 mV | 0 | 0 | every corner | extracted, encoder in Icarus |
| boundary_error: worst boundary error at 150 mV | 10 deg | 0.679 deg | ss_cold | extracted |
| boundary_error_mismatch: the same over 6 fixed-seed samples a corner | 10 deg | 4.396 deg | ss_cold, sample 4 | extracted |
| boundary_error_stretch (gates nothing) | 6 deg | 4.396 deg | ss_cold, sample 4 | extracted |
| ripple_shift: boundary shift under a 30 mV, 1 ns-edge supply ripple (comparators 0 and 4) | 3 deg | 0.680 deg | ff_hot | extracted |
| residual_offset: I and Q offset after trim of +-20 mV, 329 cases at 150 mV | 2 mV | 1.62 mV | tt | model with the logic, DAC table extracted |
| calibration_time on the slowest allowed 150 mV tone | 3 ms | 2.578 ms | tt | logic bench |
| enob: phase ENOB, 150 to 400 mV | 3.5 bit | 3.996 bit | ff_hot, 150 mV | model |
| enob_stretch (gates nothing) | 3.8 bit at tt | 3.996 bit | tt | model |
| power at typical | 0.9 mW | 0.620 mW | tt | extracted |
| model_agreement: model against transistors on the worst boundary error | 1.5 deg | 0.040 deg | tt | model and extracted |
| array_angle: projection angle error, DC | 1 deg | 0.120 deg | every corner | extracted |
| array_angle_drawn: projection angle error at 1 MHz, array alone (`signoff/tanphi_array.toml`) | 1 deg | 0.133 deg | ff_hot | extracted array |
| trip_offset_drawn: comparator trip point, nominal devices, VDD less 0.40 to 0.85 V (`signoff/tanphi_comp.toml`) | 0.5 mV | 0.128 mV | ff_hot | extracted comparator |
| ref_phase_margin_drawn: reference loop, alone (`signoff/tanphi_ref.toml`) | 45 deg | 63.5 deg | ss_cold | extracted reference |
| bias_startup: settling after the end of a 1 us or 1 ms ramp | 10 us | 1.77 us | tt | extracted reference, schematic bias |
| bias_loop_stability: peak loop gain | -3 dB | -7.09 dB | ff_hot | schematic |
| logic_bench: failed checks of the cocotb bench | 0 | 0 | | logic bench |
| logic_reset: unknown outputs after reset | 0 | 0 | | Icarus |
| flow_routed: violations after detailed routing | 0 | 0 | | OpenROAD flow |
| flow_setup_slack at 8 MHz, 5% derate | 0 ns | 40.656 ns | slow view | OpenROAD flow, own STA |
| flow_hold_slack, 5% derate | 0 ns | 0.178 ns | fast view | OpenROAD flow, own STA |

All four configurations end in `SIGNOFF PASS`. Every row of `signoff/tanphi.toml` is met and its three planted
faults are caught: the OTA pair's gate lines crossed in the drawn trim reference (row ref_started), a missing
strip of a transconductor's folding resistor (gm_offset) and a reversed Q decision in the calibration
(logic_bench). Each drawn block has zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS
match, its row met at every corner and its planted layout fault caught: a drain on the neighbouring node's
track in the array (LVS), a 2.24 um spur of metal2 on one latch output of the comparator (trip_offset_drawn,
1.08 mV at tt) and the crossed gate lines in the reference (LVS).

The project's own rows, from the same run:

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| ripple_shift_pairs: the same shift for comparators 1 to 3 and 5 to 7 | 3 deg | 0.492 deg | ff_hot, pair 1 | extracted |
| model_agreement_mismatch: the model's agreement in every mismatch session | 1.5 deg | 0.809 deg | tt, sample 4 | model and extracted |
| residual_offset_amplitudes: residual after trim on 250 and 400 mV tones, tolerance swept | 2 mV | 1.67 mV | tt | model with the logic, DAC table extracted |
| residual_drift (stretch): calibrated codes judged at the opposite temperature | 2 mV | 1.62 mV | tt | model with the logic, DAC table extracted |
| trim_step: DAC step, input-referred | 2.0 to 2.4 mV | 2.212 to 2.214 mV | every corner | extracted |
| trim_step_temperature: the same at -20 and 85 C | 2.0 to 2.4 mV | 2.211 to 2.214 mV | every corner | extracted |
| trim_step_spread_i, _q: sigma over mean, 30 samples | 1 % | 0.71 % | ss_cold, I | extracted |
| trim_step_max_i, _q: largest code step, mean plus 3 sigma | 2.8 mV | 2.345 mV | ss_cold, I | extracted |
| trim_reach_i_pos, _neg, _q_pos, _neg: reach less 20 mV less own offset, mean less 3 sigma | 0 mV | 5.30 mV | ss_cold, Q | extracted |
| trim_step_drift (stretch): step change from -20 to 85 C | 0.7 % | 0.074 % | ff_hot | extracted |
| comparator_holds: q or qb moving during reset, every comparator at its node's level | 0 | 0 | every corner | extracted |
| comparator_decides: 1 mV and 500 mV decisions read wrong | 0 | 0 | every corner | extracted |
| headroom: least device margin at 400 mV (comparator pair: vgs - vth halfway through integration) | 0 mV | 69.4 mV | ss_cold | extracted |
| gm_offset: transconductor input offset, I and Q | 1 mV | under 1e-8 mV | every corner | schematic |
| bias_started: current after each ramp against the conducting point | 10 % | 0.0001 % | ss_cold | extracted reference, schematic bias |
| bias_reference: conducting reference current | 2.5 uA | 3.83 uA | ss_cold | extracted reference, schematic bias |
| bias_line: output current against supply | 5 %/V | 0.92 %/V | ss_cold | schematic |
| ref_startup, ref_started: trim reference after each ramp | 10 us, 10 % | 3.93 us, 0.0003 % | ss_cold | extracted reference |
| ref_loop_phase_margin, ref_loop_gain_margin | 45 deg, 10 dB | 63.5 deg, 13.8 dB | ss_cold | extracted reference |
| trim_polarity: trim codes ending on a rail | 0 | 0 | every corner | extracted |

Against a `signoff run` of commit 81bd05c on the same machine, with the comparator and the reference from their
schematics, the drawn comparators decide more slowly (a 1 mV decision in 4.0 against 2.8 ns at ss_cold) and
draw more current (power 0.620 against 0.614 mW at tt), and every mismatch sample is a new draw, which moved the
worst boundary error over the set from 3.03 to 4.40 deg. The datasheet explains each figure that moved, and
`doc/figures_drawn_blocks.rst` sets every row's two figures side by side.

`signoff/pending` holds no open item. The conv bench's CPU budget, 1.0 s a tone cycle at tt where commit
a9fe081 took 1.26 s, is met as that ratio: run side by side on one machine, the tt tone of commit a4bb968 took
0.528 of commit a9fe081's (`doc/performance.rst`).

## Tools

The project needs the sign-off command `signoff`, which judges every row of `signoff/tanphi.toml` over the
corners and the mismatch set, and each drawn block alone in `signoff/tanphi_array.toml`,
`signoff/tanphi_comp.toml` and `signoff/tanphi_ref.toml`. Only a run whose last line
is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

It also needs ngspice 45 with its shared library (libngspice) and its Icarus co-simulation (`ivlng`), xschem,
Magic, KLayout with its Python module, Icarus Verilog, Verilator, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME` and Yosys with its slang front end, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.10 or
newer. `make` installs the Python packages (numpy, matplotlib, pytest, cocotb), and `.ci/run` installs make,
Icarus Verilog and Verilator with apt where they are missing. The project must sit under a path with no
capitals: ngspice lowers the case of the line that names the logic's compiled image, and a conv session stops
with that reason rather than run without the logic.

## Commands

| Command | What it does |
|---|---|
| `make demo` | Sets up, netlists the schematics, draws the three blocks, and runs the whole converter at typical on a 150 mV tone, the nominal session alone: trim search, trip points, 16 settling and 256 tone cycles, with its progress as it runs. It prints the figures and every code, and writes `build/demo/codes.png`, the code against input phase. About 10 CPU-minutes. |
| `make check` | Sets up, netlists, draws the three blocks, runs the unit tests, runs `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending`. This is what CI runs (`.ci/run`). |
| `make layout` | Draws the mirror array with its loads, the comparator and the trim reference from `layout/tanphi_array.tcl`, `layout/tanphi_comp.tcl` and `layout/tanphi_ref.tcl` into `build/NAME.gds`, each with its placement listing. |
| `make layout-figure` | Draws `doc/NAME_layout.png` of each drawn block from its built GDS with KLayout. |
| `make crossed` | Runs each block's shortest bench at the crossings of process, supply, temperature and R and C (`corners/crossed.toml`); the results are in `doc/crossed_corners.rst`. |
| `make review-offset` | Plants a 20 mV offset on comparator 3 in a copy of the project and runs the converter bench there. |
| `make figures` | Draws the datasheet's plots from the conv, model, logic and trim runs of the last `signoff run signoff/tanphi.toml`. |
| `python3 -m tanphi.side_by_side` | Writes every row's figure from two sign-off runs side by side as a table (`doc/figures_side_by_side.rst`, `doc/figures_drawn_blocks.rst`). |
| `make flow` | Takes the logic (`rtl/`) through the stock OpenROAD flow on sky130hd into `build/flow`, then times it at the slow and fast views with a 5% derate. |
| `make tone-scan` | Scans the calibration's count error against tone frequency with the model (`doc/tone_scan.rst`). |

## Files

| Path | Contents |
|---|---|
| `xschem/` | The six leaf blocks as xschem schematics |
| `rtl/` | The logic in SystemVerilog: encoder, start-up calibration and their top, `tanphi_digital` |
| `flow/` | The OpenROAD flow's configuration, constraints, script and timing run for the logic |
| `spice/tanphi_core.spice` | The converter core above the leaves, with clock buffers and the wire loads between the blocks |
| `layout/` | The Magic scripts of the drawn blocks, their shared drawing primitives (`draw.tcl`) and the script of their pictures |
| `benches/` | ngspice decks, loop benches, the bench circuit of the converter sessions, and the logic's cocotb benches |
| `src/tanphi/` | Python: decoding, boundaries, ENOB, the trim rule, the phase model, the converter, comparator, DAC, model, trim, logic and flow benches |
| `tests/` | Unit tests, with their inputs and the planted faults' patches in `tests/cases/` |
| `signoff/` | Sign-off configurations, the locked limits and the open items |
| `corners/` | The configuration of the crossed corners, run outside CI |
| `doc/` | Datasheet, layout notes, phase model, design review, failures, crossed corners and run times |
