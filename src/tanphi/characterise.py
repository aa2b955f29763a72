import ctypes
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dac, model, phase
from .bench import BOUNDARY_AMPLITUDE, GATE_LINES, PROJECTIONS, command, environment
from .dac import DacBench
from .ngspice import SimulationError
from .phase import COMPARATORS, SECTOR_DEG, MeasurementError

INPUT_STEP = 0.010  # V on I or Q, either side of zero
SUPPLY_STEP = 0.050  # V on VDD, either side of the corner's supply
# The model takes whatever offsets the part has, so its trip search widens to +-45 deg, inside which each
# comparator's bit changes once. Every window bisects on the grid of the widest, 0.044 deg.
TRIP_WINDOWS = ((2.8125, 7), (11.25, 9), (45.0, 11))
CASES = {"zero": (0.0, 0.0), "i+": (INPUT_STEP, 0.0), "i-": (-INPUT_STEP, 0.0),
         "q+": (0.0, INPUT_STEP), "q-": (0.0, -INPUT_STEP)}

# The comparators sample their nodes, so every noise component the nodes pass folds into the samples: the band
# runs past the node and gate-line poles (under 30 MHz) to 1 GHz. Noise slower than 500 Hz holds still over the
# longest LE packet on the 1 Mb/s PHY (2.12 ms) and acts there as an offset, so the band starts at 500 Hz.
NOISE_BAND = (500.0, 1e9)
NOISE_POINTS = 20  # a decade
# Inside the extracted array the only resistors are the projection loads.
LOAD_PREFIX = "onoise_r.xcore.xarray."
PARTS = ("_thermal", "_1overf")
# The DC gain and the noise run's own gain at 500 Hz must agree to this share.
GAIN_AGREEMENT = 0.05
# The I and Q offsets from the node levels and from the DAC bench's trip search differ only by the trip points'
# resolution and decision noise, well under this.
OFFSET_AGREEMENT = 0.5e-3  # V


# ---- RESPONSE ARITHMETIC --------------------------------------------------------------------------------

@dataclass
class Response:
    """Operating-point response of the core at one set of trim codes."""

    gains: np.ndarray  # gate-line V per input V: I, Q
    weights: np.ndarray  # (2, 8) node V per gate-line V: from the I line, from the Q line
    levels: np.ndarray  # (8,) node voltages with no input

    def coefficients(self):
        return self.gains[0] * self.weights[0], self.gains[1] * self.weights[1]


def split(points, step=INPUT_STEP):
    """Transconductor gains and array weights from operating points at +-step on I and on Q.

    points maps each case of CASES to (gate lines, projections), both differential.
    """
    missing = set(CASES) - set(points)
    if missing:
        raise MeasurementError(f"operating points {sorted(missing)} missing")
    lines, nodes = {}, {}
    for case in CASES:
        line, node = (np.asarray(values, dtype=float) for values in points[case])
        if line.shape != (2,) or node.shape != (COMPARATORS,):
            raise MeasurementError(f"operating point {case}: {line.size} gate lines and {node.size} projections")
        if not (np.all(np.isfinite(line)) and np.all(np.isfinite(node))):
            raise MeasurementError(f"operating point {case} is not finite")
        lines[case], nodes[case] = line, node

    gains, weights = np.zeros(2), np.zeros((2, COMPARATORS))
    for path, name in enumerate("iq"):
        moved = lines[f"{name}+"] - lines[f"{name}-"]
        # A path's own gate line must move; the other one only through coupling
        if not abs(moved[path]) > 10 * abs(moved[1 - path]) or moved[path] == 0:
            raise MeasurementError(f"{name.upper()} step moved the gate lines by {moved * 1e3} mV")
        gains[path] = moved[path] / (2 * step)
        weights[path] = (nodes[f"{name}+"] - nodes[f"{name}-"]) / moved[path]
    return Response(gains, weights, nodes["zero"])


def input_offsets(levels, a, b):
    """(I, Q, rest): the input offsets that put P4 and P0 at their levels with no input, and what every
    projection carries beyond them (zero at P4 and P0)."""
    matrix = np.array([[a[4], b[4]], [a[0], b[0]]])
    if abs(np.linalg.det(matrix)) < 1e-6 * abs(a[4] * b[0]) or not np.all(np.isfinite(matrix)):
        raise MeasurementError("P4 and P0 do not tell I from Q")
    i, q = np.linalg.solve(matrix, [levels[4], levels[0]])
    rest = np.asarray(levels, dtype=float) - a * i - b * q
    rest[[0, 4]] = 0.0
    return float(i), float(q), rest


def supply_sensitivity(low, high, step=SUPPLY_STEP):
    """Trip shift at each node per supply volt, from the node levels at VDD - step and VDD + step. A node that
    rises with the supply meets its trip point earlier, as a trip point that falls would."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (COMPARATORS,) or high.shape != (COMPARATORS,) or not np.all(np.isfinite(high - low)):
        raise MeasurementError("node levels at the moved supply missing or not finite")
    return -(high - low) / (2 * step)


def angle_errors(a, b):
    """Each projection's angle error in degrees from k x 22.5 deg, common rotation removed.

    P_k = a cos phi + b sin phi = R sin(phi - angle), angle = -atan2(a, b).
    """
    angles = -np.degrees(np.arctan2(a, b))
    errors = phase.wrap(angles - SECTOR_DEG * np.arange(COMPARATORS))
    return phase.wrap(errors - np.mean(errors))


def parameters(response, codes, trips, steps_i=None, steps_q=None, input_noise=0.0, supply=None):
    """Model parameters at the trim codes the response was taken at.

    Without a DAC table the model's typical steps stand in: at these codes they cancel out of every node
    level, and only a new trim would read them.
    """
    a, b = response.coefficients()
    defaults = model.ideal()
    steps_i = defaults.steps_i if steps_i is None else np.asarray(steps_i, dtype=float)
    steps_q = defaults.steps_q if steps_q is None else np.asarray(steps_q, dtype=float)
    i, q, rest = input_offsets(response.levels, a, b)
    return model.Parameters(
        weights_i=list(response.weights[0]), weights_q=list(response.weights[1]),
        gain_i=float(response.gains[0]), gain_q=float(response.gains[1]),
        offset_i=i - model.dac_level(steps_i, codes[0]), offset_q=q - model.dac_level(steps_q, codes[1]),
        projection_offsets=list(rest), trips=list(trips), input_noise=float(input_noise),
        supply=list(np.zeros(COMPARATORS) if supply is None else supply),
        steps_i=list(steps_i), steps_q=list(steps_q))


def nearest_code(offset, steps):
    """The code whose DAC level cancels an input-referred offset best (comparator included in offset)."""
    return min(range(model.CODES), key=lambda code: (abs(offset + model.dac_level(steps, code)), code))


# ---- NOISE ARITHMETIC -----------------------------------------------------------------------------------

@dataclass
class Noise:
    rms: float  # V, input-referred over NOISE_BAND
    gain: float  # node V per input V at the band's low end
    load_share: float  # of the output noise power


def referred_noise(frequency, output, referred, contributions, band=NOISE_BAND):
    """Input-referred rms noise over the band from a .noise sweep: the output density integrated in power and
    divided by the gain at the band's low end, where the tone sits far below every pole.

    output and referred are onoise_spectrum and inoise_spectrum (V/sqrt(Hz)); contributions maps each device's
    onoise vector to its density. A negative or unfinished density fails, and so do loads that make no noise.
    """
    frequency, output, referred = (np.asarray(values, dtype=float) for values in (frequency, output, referred))
    if frequency.ndim != 1 or frequency.size < 2 or output.shape != frequency.shape or referred.shape != frequency.shape:
        raise MeasurementError("noise sweep missing or of unequal lengths")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(referred)) and np.all(np.diff(frequency) > 0)):
        raise MeasurementError("noise sweep garbled")
    if frequency[0] > band[0] * 1.01 or frequency[-1] < band[1] * 0.99:
        raise MeasurementError(f"noise sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses the band")
    for name, density in contributions.items():
        density = np.asarray(density, dtype=float)
        if density.shape != frequency.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise MeasurementError(f"noise of {name} is negative or not finite")
    if np.any(output <= 0) or np.any(referred <= 0):
        raise MeasurementError("the output makes no noise")

    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    power = float(np.trapezoid(output[inside] ** 2, frequency[inside]))
    gain = float(output[inside][0] / referred[inside][0])
    # Each device's total; its parts carry a suffix
    loads = [name for name in contributions if name.startswith(LOAD_PREFIX) and not name.endswith(PARTS)]
    load_power = sum(float(np.trapezoid(np.asarray(contributions[name])[inside] ** 2, frequency[inside]))
                     for name in loads)
    if not load_power > 0:
        raise MeasurementError("the projection loads make no noise in .noise")
    return Noise(math.sqrt(power) / gain, gain, load_power / power)


# ---- SESSION --------------------------------------------------------------------------------------------

def operating_point(converter, i, q):
    """Differential gate lines and projections at a static input, from an operating point."""
    converter.static_input(i, q)
    _, text = converter.session.run("op")
    converter.fallbacks += "stepping" in text.lower()
    names = [name for pair in GATE_LINES + PROJECTIONS for name in pair]
    values = {name: value[-1] for name, value in converter.session.vectors(names).items()}
    converter.check_alive(values)
    lines = np.array([values[p] - values[n] for p, n in GATE_LINES])
    nodes = np.array([values[p] - values[n] for p, n in PROJECTIONS])
    return lines, nodes


def respond(converter):
    """Gains, weights and node levels of a converter session at its present trim codes: five operating points."""
    return split({case: operating_point(converter, *inputs) for case, inputs in CASES.items()})


def supply_levels(converter, step=SUPPLY_STEP):
    """Node levels with no input at VDD - step and VDD + step; the supply is set back afterwards."""
    found = []
    try:
        for moved in (converter.vdd - step, converter.vdd + step):
            converter.session.command(f"alter vsupply dc = {moved:.6g}")
            found.append(operating_point(converter, 0.0, 0.0)[1])
    finally:
        converter.session.command(f"alter vsupply dc = {converter.vdd:.6g}")
    return found


class ModelBench(DacBench):
    def __init__(self, folder, root):
        super().__init__(folder, root)
        self.amplitude = BOUNDARY_AMPLITUDE

    def noise(self, band=NOISE_BAND):
        """Input-referred noise of I (at P4) and of Q (at P0) from .noise at the present codes, an estimate.

        KLU breaks .noise, so the circuit is loaded again with the sparse solver and the nodesets of the last
        reseed. It is the session's last analysis.
        """
        self.session.command("remcirc")
        self.session.source(self._deck("converter_noise.sp", [".option sparse noinit", *self.nodesets]))
        self.set_codes(*self.codes)
        self.static_input(0.0, 0.0)
        found = {}
        for path, source, k in (("i", "vi_p", 4), ("q", "vq_p", 0)):
            self.session.command(f"alter @{source}[acmag] = 1")
            p, n = PROJECTIONS[k]
            decades = math.log10(band[1] / band[0])
            self.session.run(f"noise v({p},{n}) {source} dec {NOISE_POINTS} {band[0]:g} {band[1]:g} 1")
            self.session.command(f"alter @{source}[acmag] = 0")
            spectrum = self.spectrum_plot()
            self.session.command(f"setplot {spectrum}")
            names = self.session.names()
            values = self.session.vectors(names)
            contributions = {name: values[name] for name in names
                             if name.startswith("onoise") and name != "onoise_spectrum"}
            if len(values["frequency"]) < decades * NOISE_POINTS:
                raise SimulationError(f".noise gave {len(values['frequency'])} points")
            found[path] = referred_noise(values["frequency"], values["onoise_spectrum"], values["inoise_spectrum"],
                                         contributions, band)
        return found

    def spectrum_plot(self):
        """The newest noise plot that holds spectra (ngspice writes the totals in a plot of their own)."""
        library = self.session.library
        library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        listing = library.ngSpice_AllPlots()
        plots = []
        while listing[len(plots)]:
            plots.append(listing[len(plots)].decode())
        noise = sorted((int(name[5:]), name) for name in plots if name.startswith("noise") and name[5:].isdigit())
        if len(noise) < 2:
            raise SimulationError(f"no noise spectrum among the plots {plots}")
        return noise[-2][1]


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    bench = ModelBench(folder, Path.cwd())

    # DAC table and own offsets at the sign comparators
    _, steps_mv, estimate = bench.table()
    dac_trips = bench.trips(steps_mv, estimate)
    own = {path: 1e-3 * dac.own_offset(1e3 * dac_trips[path], dac.TRIP_CODE, steps_mv[path]) for path in dac.PATHS}
    steps = {path: 1e-3 * steps_mv[path] for path in dac.PATHS}

    # Trimmed codes, as an exact calibration ends
    codes = [nearest_code(own[path], steps[path]) for path in dac.PATHS]
    bench.set_codes(*codes)
    bench.check_alive(bench.reseed(latches="high"))

    # Response, supply and trip points at those codes
    response = respond(bench)
    low, high = supply_levels(bench)
    supply = supply_sensitivity(low, high)
    trips, _ = bench.trip_points(windows=TRIP_WINDOWS)
    noise = bench.noise()

    parameters_found = parameters(response, codes, trips, steps["i"], steps["q"],
                                  max(noise["i"].rms, noise["q"].rms), supply)
    model.write_parameters(folder / "parameters.json", parameters_found)

    # The two routes to the offsets at the sign comparators
    a, b = parameters_found.coefficients()
    routes = {"i": parameters_found.offset_i - trips[4] / a[4] - own["i"],
              "q": parameters_found.offset_q - trips[0] / b[0] - own["q"]}
    for path, difference in routes.items():
        if abs(difference) > OFFSET_AGREEMENT:
            raise MeasurementError(f"{path.upper()} offset from the node levels and from the trip search differ "
                                   f"by {difference * 1e3:.3f} mV")
    for path, k in (("i", 4), ("q", 0)):
        gain = abs(a[k] if path == "i" else b[k])
        if abs(noise[path].gain / gain - 1) > GAIN_AGREEMENT:
            raise MeasurementError(f"{path.upper()} gain in .noise {noise[path].gain:.4g} against {gain:.4g} at DC")

    # Model
    amplitude, worst = model.worst_enob(parameters_found)
    tones = {tone: model.enob(parameters_found, tone) for tone in model.TONE_AMPLITUDES}
    boundary, rotation = model.boundary_error(parameters_found, BOUNDARY_AMPLITUDE)
    worst_trip, trip = phase.worst(list(trips))
    worst_angle, angle = phase.worst(list(angle_errors(a, b)))
    sizes = np.hypot(a, b)
    worst_supply, sensitivity = phase.worst(list(supply))

    figures = [("enob_bits", worst), ("enob_worst_tone_mv", amplitude * 1e3)]
    figures += [(f"enob_{round(tone * 1e3)}mv_bits", value) for tone, value in tones.items()]
    figures += [("boundary_err_deg", boundary), ("rotation_deg", rotation),
                ("trip_max_mv", abs(trip) * 1e3), ("trip_max_comparator", worst_trip),
                ("input_noise_uv", parameters_found.input_noise * 1e6),
                ("input_noise_i_uv", noise["i"].rms * 1e6), ("input_noise_q_uv", noise["q"].rms * 1e6),
                ("noise_load_share_pct", 100 * min(noise["i"].load_share, noise["q"].load_share)),
                ("gain_i", parameters_found.gain_i), ("gain_q", parameters_found.gain_q),
                ("gain_mismatch_pct", 100 * (sizes[4] / sizes[0] - 1)),
                ("angle_err_deg", abs(angle)), ("angle_err_projection", worst_angle),
                ("amplitude_spread_pct", 100 * (sizes.max() / sizes.min() - 1)),
                ("offset_i_mv", parameters_found.offset_i * 1e3), ("offset_q_mv", parameters_found.offset_q * 1e3),
                ("own_offset_i_mv", own["i"] * 1e3), ("own_offset_q_mv", own["q"] * 1e3),
                ("projection_offset_max_mv", np.abs(parameters_found.projection_offsets).max() * 1e3),
                ("supply_max_mv_per_v", abs(sensitivity) * 1e3), ("supply_max_comparator", worst_supply),
                ("typical_step_i_mv", dac.typical_step(steps_mv["i"])),
                ("typical_step_q_mv", dac.typical_step(steps_mv["q"])),
                ("trim_i_code", codes[0]), ("trim_q_code", codes[1]),
                ("op_fallbacks", bench.fallbacks), ("cpu_s", time.process_time() - started)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main, "model")
