import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import characterise, model, phase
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
        # The model fed with this session's own gains, weights, offsets and trip points
        parameters = characterise.session_parameters(converter, trips)
        model.write_parameters(folder / "parameters.json", parameters)
        model_error, _ = model.boundary_error(parameters, amplitude, codes=tuple(trim.codes))
        a, b = parameters.coefficients()
        _, model_residuals = phase.remove_rotation(model.boundaries(
            a, b, model.node_offsets(parameters, trim.codes), parameters.trips, amplitude))
        progress(f"model boundary error {model_error:.3f} deg")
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
        print(f"boundary_err_deg = {abs(worst_error):.4f}")
        print(f"worst_boundary = {worst_index}")
        print(f"model_boundary_err_deg = {model_error:.4f}")
        print(f"agree_deg = {abs(model_error - abs(worst_error)):.4f}")
        print(f"agree_each_deg = {np.max(np.abs(model_residuals - residuals)):.4f}")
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
