import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import characterise, dac, model, phase
from .bench import BOUNDARY_AMPLITUDE, RECORD_CYCLES, SETTLE_CYCLES, Converter, command, environment
from .logic import SOURCES
from .ngspice import SimulationError


def progress(text):
    """A progress line on standard error and in progress.log, which `make demo` follows; figures go to standard
    output alone."""
    print(f"conv: {text}", file=sys.stderr, flush=True)
    with open(Path(environment("SIGNOFF_DIR")) / "progress.log", "a") as log:
        log.write(text + "\n")


class ToneProgress:
    """Reports the tone's transient every 32 clock cycles from ngspice's percentage."""

    def __init__(self, cycles, every=32):
        self.cycles, self.every, self.reported = cycles, every, 0

    def __call__(self, text):
        found = re.search(r"tran\D*([0-9.]+)%", text)
        if not found:
            return
        cycle = int(float(found.group(1)) / 100 * self.cycles)
        if cycle >= self.reported + self.every:
            self.reported = cycle - cycle % self.every
            progress(f"tone cycle {self.reported} of {self.cycles}")


def compile_logic(folder, root):
    """tanphi_digital compiled for Icarus, as d_cosim loads it.

    ngspice lowers the case of the image's path in the netlist line that names it, so a project folder with
    capitals left d_cosim without its image and the tone without codes (208 code faults at tt).
    """
    image = folder / "tanphi_digital.vvp"
    if str(image) != str(image).lower():
        raise SimulationError(f"ngspice would load the logic from {str(image).lower()}: run from a folder whose path "
                              "has no capitals")
    log = folder / "logic_build.log"
    with open(log, "w") as stream:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(root / name) for name in SOURCES]],
                              stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode or not image.is_file():
        raise SimulationError(f"the logic does not compile for the tone, see {log}")
    return image


# ---- INDEPENDENT MODEL ----------------------------------------------------------------------------------

def own_offsets(gains, steps_mv, estimate, trips):
    """Input-referred own offsets at the sign comparators with the DAC at its neutral point (V): the input that
    the projection shows at code 0, less half of full scale's worth of DAC, less the comparator's trip point."""
    trip = {"i": trips[dac.PROJECTION["i"]], "q": trips[dac.PROJECTION["q"]]}
    return {path: 1e-3 * (estimate[path] + dac.reach(steps_mv[path])) - trip[path] / gains[path] for path in dac.PATHS}


def model_codes(own, steps):
    """The codes that the model picks from its own DAC table (V) and offsets, as the model bench does."""
    return tuple(characterise.nearest_code(own[path], steps[path]) for path in dac.PATHS)


def agreement(parameters, codes, amplitude, transistor_error):
    """(agree, model error): the model's worst boundary error at its own codes against the transistors' (deg)."""
    model_error, _ = model.boundary_error(parameters, amplitude, codes=codes)
    return abs(model_error - transistor_error), model_error


def dac_point(converter, code, i=0.0, q=0.0):
    converter.set_codes(code, code)
    _, nodes = characterise.operating_point(converter, i, q)
    return dac.Point(nodes[dac.PROJECTION["i"]], nodes[dac.PROJECTION["q"]])


def independent_model(converter, trips):
    """The model's parameters as the model bench takes them, from this session's circuit: the DAC table and the
    own offsets from operating points, the codes the model picks from them, and the gains, weights and offsets
    at those codes. The trip points are the session's own. The session's codes are set back afterwards.

    Returns (parameters, codes, own offsets in V).
    """
    kept = list(converter.codes)
    base = dac_point(converter, 0)
    bits = [dac_point(converter, 1 << bit) for bit in range(dac.BITS)]
    moved = dac_point(converter, 0, dac.GAIN_STEP, dac.GAIN_STEP)
    gains, steps_mv, estimate = dac.table_of(base, bits, moved)
    own = own_offsets(gains, steps_mv, estimate, trips)
    steps = {path: 1e-3 * steps_mv[path] for path in dac.PATHS}
    codes = model_codes(own, steps)
    converter.set_codes(*codes)
    found = characterise.parameters(characterise.respond(converter), codes, trips, steps["i"], steps["q"])
    converter.set_codes(*kept)
    return found, codes, own


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    amplitude = float(environment("SIGNOFF_AMP"))
    with_boundaries = abs(amplitude - BOUNDARY_AMPLITUDE) < 1e-6
    converter = Converter(folder, Path.cwd(), amplitude)
    progress(f"circuit loaded at {amplitude * 1e3:.0f} mV, operating point found")

    # Trim, trip points, tone
    trim = converter.trim()
    progress(f"trim search ends at codes I {trim.codes[0]} Q {trim.codes[1]}")
    trips = np.zeros(phase.COMPARATORS)
    flips = np.full(phase.COMPARATORS, np.nan)
    if with_boundaries:
        trips, flips = converter.trip_points()
        for k in range(phase.COMPARATORS):
            progress(f"comparator {k} trips at {trips[k] * 1e3:+.3f} mV, {flips[k]:.2f} deg")
    converter.keep_nearer(trim, trips)
    progress(f"trim codes kept: I {trim.codes[0]} Q {trim.codes[1]}")
    if with_boundaries:
        # The model built apart from the session's trim: its own DAC table, offsets and codes
        parameters, model_trim, own = independent_model(converter, trips)
        model.write_parameters(folder / "parameters.json", parameters)
        a, b = parameters.coefficients()
        _, model_residuals = phase.remove_rotation(model.boundaries(
            a, b, model.node_offsets(parameters, model_trim), parameters.trips, amplitude))
        progress(f"model picks codes I {model_trim[0]} Q {model_trim[1]}")
    # Only the nominal sessions carry the logic, because the function rows judge their codes. A mismatch
    # session is judged on boundaries, power and agreement, which come from the projections and the word alone.
    with_logic = not os.environ.get("SIGNOFF_SEED")
    if with_logic:
        converter.load_logic(compile_logic(folder, Path.cwd()))
    converter.session.on_status = ToneProgress(SETTLE_CYCLES + RECORD_CYCLES)
    record, power_mw = converter.tone(amplitude)
    converter.session.on_status = None
    progress("tone done")

    # Figures from the record as written
    path = folder / "tone.txt"
    phase.write_record(path, record)
    samples = phase.sample(phase.read_record(path))
    found = phase.boundaries(samples.phase, samples.projections, trips)
    rotation, residuals = phase.remove_rotation(found)
    codes = None
    if with_logic:
        codes = phase.read_codes(*converter.codes_read[:2], converter.codes_read[2], samples.edges, converter.vdd)
    faults = phase.code_faults(samples.words, samples.phase, rotation, codes)
    enob = phase.phase_enob(phase.phase_errors(samples.words, samples.phase, rotation))
    worst_index, worst_error = phase.worst(residuals)
    session_cpu = time.process_time() - started
    per_cycle = converter.cpu["tone"] / (record.cycles + SETTLE_CYCLES)

    with open(folder / "summary.txt", "w") as summary:
        summary.write(f"trim codes I {trim.codes[0]} Q {trim.codes[1]}, residuals at P4 and P0 {trim.residuals_mv[0]:.3f} {trim.residuals_mv[1]:.3f} mV\n")
        summary.write("comparator  trip_mv  flip_deg\n")
        for k in range(phase.COMPARATORS):
            summary.write(f"{k:10d} {trips[k] * 1e3:8.3f} {flips[k]:9.3f}\n")
        summary.write(f"rotation {rotation:.3f} deg\nboundary  found_deg  error_deg\n")
        for j in range(phase.SECTORS):
            summary.write(f"{j:8d} {found[j]:10.3f} {residuals[j]:10.3f}\n")

    print(f"code_faults = {faults}")
    if with_logic:
        print(f"encoder_mismatches = {phase.encoder_mismatches(samples.words, codes)}")
    print(f"logic_in_tone = {int(with_logic)}")
    if with_boundaries:
        agree, model_error = agreement(parameters, model_trim, amplitude, abs(worst_error))
        print(f"boundary_err_deg = {abs(worst_error):.4f}")
        print(f"worst_boundary = {worst_index}")
        print(f"model_boundary_err_deg = {model_error:.4f}")
        print(f"agree_deg = {agree:.4f}")
        print(f"agree_each_deg = {np.max(np.abs(model_residuals - residuals)):.4f}")
        print(f"model_trim_i_code = {model_trim[0]}")
        print(f"model_trim_q_code = {model_trim[1]}")
        print(f"model_own_offset_i_mv = {own['i'] * 1e3:.4f}")
        print(f"model_own_offset_q_mv = {own['q'] * 1e3:.4f}")
    print(f"power_mw = {power_mw:.5f}")
    print(f"rotation_deg = {rotation:.3f}")
    print(f"phase_enob_bits = {enob:.4f}")
    print(f"trim_i_code = {trim.codes[0]}")
    print(f"trim_q_code = {trim.codes[1]}")
    print(f"trim_rail = {sum(code in (0, 31) for code in trim.codes)}")
    print(f"op_fallbacks = {converter.fallbacks}")
    print(f"trip_disagreements = {converter.trip_disagreements}")
    print(f"cpu_s_per_cycle = {per_cycle:.3f}")
    print(f"session_cpu_s = {session_cpu:.1f}")


if __name__ == "__main__":
    command(main, "conv")
