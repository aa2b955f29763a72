import ctypes
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dac, model, netlist, phase
from .bench import (BOUNDARY_AMPLITUDE, GATE_LINES, PROJECTIONS, STATIC_EDGE, STATIC_OPTIONS, STATIC_READ, STATIC_STEP,
                    STATIC_STEP_CAP, command, environment, write_deck)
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

# The comparators alone, at their nodes' common mode as the trimmed core gives it, each group on its own supply
# and clock buffers: the corner's supply and the supply moved by half the ripple either way.
COMPARATOR_SUPPLIES = {"nominal": 0.0, "low": -model.RIPPLE_V, "high": model.RIPPLE_V}
NODE_RESISTANCE = 80e3  # the projection load
NODE_CAPACITANCE = 150e-15  # the array's extracted node and the wire to the comparator row
# Trip points lie within 0.3 mV of zero. 14 halvings of +-2 mV leave 0.24 uV, so the trip shift over the
# 30 mV between the two supplies is resolved to 8 uV/V.
TRIP_SPAN = 2e-3  # V at the node
TRIP_HALVINGS = 14
# The sweep runs to about 100 / T_int, and the white tail above it is added in closed form (0.2% of the power).
COMPARATOR_NOISE_START = NOISE_BAND[0]
COMPARATOR_NOISE_STOP = 1e11
COMPARATOR_NOISE_POINTS = 10  # a decade
# Comparators on nodes of equal unit count sit at one common mode and are simulated once
LEVEL_CLASSES = ((0, 4), (1, 3, 5, 7), (2, 6))  # 13, 17 and 18 units a side
LEVEL_AGREEMENT = 1e-3  # V
# With the static runs' trtol alone the trip points at VDD - 15 mV, VDD and VDD + 15 mV did not follow the supply
# (two classes on one step of the bisection, the third 2.7 uV off at tt). With reltol 1e-4 every class rises
# with the supply by one or two steps.
COMPARATOR_OPTIONS = f"{STATIC_OPTIONS} reltol=1e-4"
# Cross-coupled NMOS of the latch as drain, gate and source, found by their nets in the comparator's netlist
LATCH_SIDES = (("outn", "outp", "midn"), ("outp", "outn", "midp"))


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


def parameters(response, codes, trips, steps_i=None, steps_q=None, input_noise=0.0, supply=None, comparator_noise=0.0):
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
        comparator_noise=float(comparator_noise),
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


# ---- COMPARATOR ARITHMETIC -------------------------------------------------------------------------------

@dataclass
class Integration:
    time: float  # s, clock edge to the latch's turn-on
    threshold: float  # V, the latch NMOS threshold at its turn-on


def integration_time(time, clock, vdd, gaps, thresholds):
    """The comparator's integration phase: from its clock rising through VDD/2 until either cross-coupled NMOS
    reaches its threshold (gap = Vgs - Vth crosses zero), where regeneration takes over.

    gaps and thresholds hold one waveform for each latch device, on the time points of time and clock.
    """
    time, clock = np.asarray(time, dtype=float), np.asarray(clock, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in (*gaps, *thresholds)]
    if time.ndim != 1 or time.size < 2 or clock.shape != time.shape or not gaps or len(gaps) != len(thresholds):
        raise MeasurementError("integration run missing or of unequal lengths")
    if any(wave.shape != time.shape or not np.all(np.isfinite(wave)) for wave in waves) \
            or not np.all(np.isfinite(clock)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("integration run garbled")
    edges = phase.crossings(time, clock, 0.5 * vdd, True)
    if edges.size == 0:
        raise MeasurementError("the comparator clock never rose")
    ends = []
    for gap, threshold in zip(gaps, thresholds):
        later = time > edges[0]
        on = phase.crossings(time[later], np.asarray(gap, dtype=float)[later], 0.0, True)
        if on.size:
            ends.append((on[0], float(np.interp(on[0], time, threshold))))
    if not ends:
        raise MeasurementError("the latch never turned on after the clock edge")
    end, threshold = min(ends)
    return Integration(end - edges[0], threshold)


def integrator_noise(frequency, output, gain, time, start=COMPARATOR_NOISE_START):
    """Input-referred rms noise of a pair that integrates its current for time: the density output / gain weighted
    by the integrator's |sinc(f time)|^2, whose noise bandwidth is 1 / (2 time) for white noise.

    Noise slower than start acts as an offset and is left out. The sweep must reach 20 / time, and the white
    tail above it is added as S(top) / (2 pi^2 time^2 top).
    """
    frequency, output = np.asarray(frequency, dtype=float), np.asarray(output, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or output.shape != frequency.shape:
        raise MeasurementError("comparator noise sweep missing or of unequal lengths")
    if not (np.all(np.isfinite(output)) and np.all(np.diff(frequency) > 0) and frequency[0] > 0):
        raise MeasurementError("comparator noise sweep garbled")
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(time) and time > 0):
        raise MeasurementError(f"comparator gain {gain:.4g} or integration time {time:.4g} s is not positive")
    if np.any(output <= 0):
        raise MeasurementError("the comparator makes no noise")
    top = frequency[-1]
    if frequency[0] > start * 1.01 or top < 20 / time:
        raise MeasurementError(f"comparator noise sweep {frequency[0]:.3g} to {top:.3g} Hz misses "
                               f"{start:.3g} to {20 / time:.3g} Hz")

    # Smooth density on a grid that resolves every lobe of the sinc
    knee = min(1 / time, top)
    grid = np.concatenate([np.geomspace(start, knee, 2000), np.arange(knee, top, 1 / (40 * time))[1:], [top]])
    density = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(output / gain)))
    power = float(np.trapezoid(density * np.sinc(grid * time) ** 2, grid))
    power += density[-1] / (2 * math.pi ** 2 * time ** 2 * top)
    return math.sqrt(power)


def class_levels(commons, classes=LEVEL_CLASSES):
    """The common mode of each class of nodes, the mean of its members, which must agree within LEVEL_AGREEMENT."""
    commons = np.asarray(commons, dtype=float)
    if commons.shape != (COMPARATORS,) or not np.all(np.isfinite(commons)):
        raise MeasurementError("node common modes missing or not finite")
    levels = []
    for members in classes:
        values = commons[list(members)]
        if values.max() - values.min() > LEVEL_AGREEMENT:
            raise MeasurementError(f"nodes {members} sit {1e3 * (values.max() - values.min()):.2f} mV apart")
        levels.append(float(values.mean()))
    return np.array(levels)


def per_comparator(values, classes=LEVEL_CLASSES):
    """A figure of each class spread to the comparators of that class."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(classes),):
        raise MeasurementError(f"{values.size} figures for {len(classes)} classes")
    found = np.zeros(COMPARATORS)
    for value, members in zip(values, classes):
        found[list(members)] = value
    return found


def trip_shift(low, high, step=model.RIPPLE_V):
    """Each comparator's trip shift per supply volt from its trip points at VDD - step and VDD + step."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if low.shape != (COMPARATORS,) or high.shape != (COMPARATORS,) or not np.all(np.isfinite(high - low)):
        raise MeasurementError("trip points at the moved supply missing or not finite")
    return (high - low) / (2 * step)


def bisect_together(decide, count, span=TRIP_SPAN, halvings=TRIP_HALVINGS):
    """Bisect count comparators at once for the input where each one's bit goes from 0 to 1, within +-span.

    decide(inputs) simulates all of them and returns their bits. The ends are simulated only for comparators
    whose every step fell on one side, and a comparator that does not flip between them fails.
    Returns the brackets (low, high).
    """
    low, high = np.full(count, -span), np.full(count, span)
    seen_low, seen_high = np.zeros(count, bool), np.zeros(count, bool)
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        bits = np.asarray(decide(middle), dtype=bool)
        if bits.shape != (count,):
            raise MeasurementError(f"{bits.size} decisions for {count} comparators")
        high, low = np.where(bits, middle, high), np.where(bits, low, middle)
        seen_high |= bits
        seen_low |= ~bits
    for seen, end, wanted in ((seen_low, -span, False), (seen_high, span, True)):
        if not seen.all():
            bits = np.asarray(decide(np.full(count, end)), dtype=bool)
            failed = np.flatnonzero(~seen & (bits != wanted))
            if failed.size:
                raise MeasurementError(f"comparator {failed[0]}: no flip between {-span * 1e3:g} and "
                                       f"{span * 1e3:g} mV")
    return low, high


# ---- SESSION --------------------------------------------------------------------------------------------

def operating_point(converter, i, q, common=False):
    """Differential gate lines and projections at a static input, from an operating point, and with common the
    projections' common modes as well."""
    converter.static_input(i, q)
    _, text = converter.session.run("op")
    converter.fallbacks += "stepping" in text.lower()
    names = [name for pair in GATE_LINES + PROJECTIONS for name in pair]
    values = {name: value[-1] for name, value in converter.session.vectors(names).items()}
    converter.check_alive(values)
    lines = np.array([values[p] - values[n] for p, n in GATE_LINES])
    nodes = np.array([values[p] - values[n] for p, n in PROJECTIONS])
    if common:
        return lines, nodes, np.array([0.5 * (values[p] + values[n]) for p, n in PROJECTIONS])
    return lines, nodes


def respond(converter):
    """Gains, weights and node levels of a converter session at its present trim codes: five operating points."""
    return split({case: operating_point(converter, *inputs) for case, inputs in CASES.items()})


def supply_levels(converter, step=SUPPLY_STEP):
    """Node levels and their common modes with no input at VDD - step and VDD + step, as ((low, high),
    (low, high)); the supply is set back afterwards."""
    levels, commons = [], []
    try:
        for moved in (converter.vdd - step, converter.vdd + step):
            converter.session.command(f"alter vsupply dc = {moved:.6g}")
            _, nodes, common = operating_point(converter, 0.0, 0.0, common=True)
            levels.append(nodes)
            commons.append(common)
    finally:
        converter.session.command(f"alter vsupply dc = {converter.vdd:.6g}")
    return levels, commons


class ModelBench(DacBench):
    def __init__(self, folder, root):
        super().__init__(folder, root)
        self.amplitude = BOUNDARY_AMPLITUDE

    def noise(self, band=NOISE_BAND):
        """Input-referred noise of I (at P4) and of Q (at P0) from .noise at the present codes, an estimate.

        KLU breaks .noise, so the circuit is loaded again with the sparse solver and the nodesets of the last
        reseed. It is the converter's last analysis: the comparators alone follow in circuits of their own.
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

    # ---- COMPARATORS ALONE ---------------------------------------------------------------------------

    def comparator_deck(self, name, lines):
        return write_deck(self.folder / name, "comparators alone", [self.netlist], lines)

    def comparators(self, commons):
        """Load one comparator for each class of LEVEL_CLASSES on each supply of COMPARATOR_SUPPLIES, driven as in
        the core: the clock through 500 Ohm into a clkbuf_2 and clkbuf_8 of their own supply with the star wire,
        each input through its node load from a source at the class's common mode, each q into one gate.
        commons maps a supply to the eight nodes' common modes.

        The latches are held with q high. With nodesets on q and qb alone the operating point took gmin stepping
        and left every latch metastable, whose first decision reads about 1 mV low at tt, so the circuit is loaded
        again with its whole operating point as nodesets, as the converter session does.
        """
        self.class_levels = {group: class_levels(values) for group, values in commons.items()}
        lines = [f"vclock clk_src 0 pulse(0 {self.vdd:.6g} {STATIC_EDGE:.6g} 200p 200p 62.3n 125n)",
                 ".option klu noinit"]
        held = {}
        for group, offset in COMPARATOR_SUPPLIES.items():
            supply = self.vdd + offset
            lines += [f"vsupply_{group} vdd_{group} 0 dc {supply:.6g}",
                      f"rclock_{group} clk_src clk_in_{group} 500",
                      f"xclk_in_{group} clk_in_{group} 0 0 vdd_{group} vdd_{group} clk_mid_{group} sky130_fd_sc_hd__clkbuf_2",
                      f"xclk_out_{group} clk_mid_{group} 0 0 vdd_{group} vdd_{group} clk_{group} sky130_fd_sc_hd__clkbuf_8",
                      f"cw_clk_{group} clk_{group} 0 30f"]
            for k, level in enumerate(self.class_levels[group]):
                unit = f"{group}_{k}"
                lines += [f"vp_{unit} srcp_{unit} 0 dc {level:.9g}", f"vn_{unit} srcn_{unit} 0 dc {level:.9g}",
                          f"rp_{unit} srcp_{unit} inp_{unit} {NODE_RESISTANCE:g}",
                          f"rn_{unit} srcn_{unit} inn_{unit} {NODE_RESISTANCE:g}",
                          f"cp_{unit} inp_{unit} 0 {NODE_CAPACITANCE:g}", f"cn_{unit} inn_{unit} 0 {NODE_CAPACITANCE:g}",
                          f"xcomp_{unit} vdd_{group} 0 clk_{group} inp_{unit} inn_{unit} q_{unit} qb_{unit} tanphi_comp",
                          f"cw_q_{unit} q_{unit} 0 10f",
                          f"xload_{unit} q_{unit} 0 0 vdd_{group} vdd_{group} load_{unit} sky130_fd_sc_hd__inv_1"]
                held.update({f"q_{unit}": supply, f"qb_{unit}": 0.0})

        # Operating point, then every node of it as a nodeset with the latches at their rails
        self.session.command("remcirc")
        self.session.source(self.comparator_deck("comparators_start.sp", lines + [
            ".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in held.items())]))
        self.session.command("save all")
        self.session.run("op")
        start = {name: self.session.vector(name)[0] for name in self.session.names() if "#" not in name}
        self.session.command("destroy all")
        start.update(held)
        # KLU refuses a nodeset on a node that only voltage sources touch
        driven = ("vdd_", "clk_src", "srcp_", "srcn_")
        lines.append(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()
                                            if not name.startswith(driven)))

        # The nominal group's latch devices give the integration phase
        comparator = netlist.read_subcircuit(self.netlist, "tanphi_comp")
        latches = [(side, *netlist.fingers(comparator, gate, (drain, source))[0])
                   for side, (drain, gate, source) in enumerate(LATCH_SIDES)]
        self.latch_waves = {}
        for k in range(len(LEVEL_CLASSES)):
            instance = f"xcomp_nominal_{k}"
            for side, device, model_name in latches:
                _, gate, source = LATCH_SIDES[side]
                self.latch_waves[(k, side)] = (f"{instance}.{gate}", f"{instance}.{source}",
                                               f"@m.{instance}.{device}.m{model_name}[vth]")
        saved = [f"v(q_{group}_{k})" for group in COMPARATOR_SUPPLIES for k in range(len(LEVEL_CLASSES))]
        saved += ["v(clk_nominal)"] + [f"v({gate}) v({source}) {threshold}"
                                       for gate, source, threshold in self.latch_waves.values()]
        lines.append(".save " + " ".join(saved))
        self.session.command("remcirc")
        self.session.source(self.comparator_deck("comparators.sp", lines))

    def decide_alone(self, inputs, integration=False):
        """One decision of every comparator from latches held high at differential inputs (V, in the order of
        COMPARATOR_SUPPLIES and then of LEVEL_CLASSES), read STATIC_READ after the clock edge. With integration the
        nominal group's integration phases come back as well."""
        classes = len(LEVEL_CLASSES)
        units = [f"{group}_{k}" for group in COMPARATOR_SUPPLIES for k in range(classes)]
        commons = np.concatenate([self.class_levels[group] for group in COMPARATOR_SUPPLIES])
        for unit, common, value in zip(units, commons, inputs):
            self.session.command(f"alter vp_{unit} dc = {common + value / 2:.9g}")
            self.session.command(f"alter vn_{unit} dc = {common - value / 2:.9g}")
        self.session.command(f"option {COMPARATOR_OPTIONS}")
        names = ["time"] + [f"q_{unit}" for unit in units]
        if integration:
            names += ["clk_nominal"] + [name for wave in self.latch_waves.values() for name in wave]
        _, text = self.session.run(f"tran {STATIC_STEP:.6g} {STATIC_EDGE + STATIC_READ:.6g} 0 {STATIC_STEP_CAP:.6g}")
        self.fallbacks += "transient op" in text.lower()
        values = self.session.vectors(names)
        supplies = np.repeat([self.vdd + offset for offset in COMPARATOR_SUPPLIES.values()], classes)
        starts = np.array([values[f"q_{unit}"][0] for unit in units])
        if np.any(starts < 0.9 * supplies):
            raise SimulationError(f"comparator latches start at {starts.min():.3f} V, not held high")
        bits = np.array([values[f"q_{unit}"][-1] > supply / 2 for unit, supply in zip(units, supplies)])
        if not integration:
            return bits
        found = []
        for k in range(classes):
            gaps, thresholds = [], []
            for side in range(len(LATCH_SIDES)):
                gate, source, threshold = self.latch_waves[(k, side)]
                gaps.append(values[gate] - values[source] - values[threshold])
                thresholds.append(values[threshold])
            found.append(integration_time(values["time"], values["clk_nominal"], self.vdd, gaps, thresholds))
        return bits, found

    def comparator_trips(self, commons):
        """Integration phase of each class of comparators at the corner's supply, and each class's trip point (V at
        its input) on each supply of COMPARATOR_SUPPLIES."""
        self.comparators(commons)
        classes = len(LEVEL_CLASSES)
        count = len(COMPARATOR_SUPPLIES) * classes
        _, integrations = self.decide_alone(np.zeros(count), integration=True)
        low, high = bisect_together(self.decide_alone, count)
        trips = 0.5 * (low + high)
        return integrations, {group: trips[n * classes:(n + 1) * classes] for n, group in enumerate(COMPARATOR_SUPPLIES)}

    def comparator_noise(self, commons, integrations):
        """Input-referred noise of each class of comparators at its common mode, an estimate: .noise of the pair with
        the clock high, the drains of the pair held at VDD less half the latch threshold (the middle of their
        fall in the integration phase) and the latch outputs held at VDD, integrated over the comparator's own
        integration time."""
        lines = [".option sparse noinit", f"vsupply vdd 0 dc {self.vdd:.6g}", f"vclock clk 0 dc {self.vdd:.6g}"]
        nodesets = []
        for k, (common, integration) in enumerate(zip(class_levels(commons), integrations)):
            instance = f"xcomp_{k}"
            lines += [f"vd_{k} d_{k} 0 dc 0 ac 1", f"vc_{k} c_{k} 0 dc {common:.9g}",
                      f"ep_{k} inp_{k} c_{k} d_{k} 0 0.5", f"en_{k} inn_{k} c_{k} d_{k} 0 -0.5",
                      f"{instance} vdd 0 clk inp_{k} inn_{k} q_{k} qb_{k} tanphi_comp",
                      f"xload_{k} q_{k} 0 0 vdd vdd load_{k} sky130_fd_sc_hd__inv_1",
                      f"vmidn_{k} vdd {instance}.midn dc {integration.threshold / 2:.6g}",
                      f"vmidp_{k} vdd {instance}.midp dc {integration.threshold / 2:.6g}",
                      f"voutn_{k} vdd {instance}.outn dc 0", f"voutp_{k} vdd {instance}.outp dc 0",
                      f"bout_{k} out_{k} 0 v = i(vmidn_{k}) - i(vmidp_{k})"]
            nodesets += [f"v(q_{k})={self.vdd:.6g}", f"v(qb_{k})=0"]
        lines.append(".nodeset " + " ".join(nodesets))
        self.session.command("remcirc")
        self.session.source(self.comparator_deck("comparators_noise.sp", lines))
        decades = math.log10(COMPARATOR_NOISE_STOP / COMPARATOR_NOISE_START)
        found = []
        for k, integration in enumerate(integrations):
            self.session.run(f"noise v(out_{k}) vd_{k} dec {COMPARATOR_NOISE_POINTS} "
                             f"{COMPARATOR_NOISE_START:g} {COMPARATOR_NOISE_STOP:g} 1")
            self.session.command(f"setplot {self.spectrum_plot()}")
            values = self.session.vectors([name for name in self.session.names()
                                           if name == "frequency" or name.startswith(("onoise", "inoise"))])
            if len(values["frequency"]) < decades * COMPARATOR_NOISE_POINTS:
                raise SimulationError(f"comparator .noise gave {len(values['frequency'])} points")
            for name, density in values.items():
                if name.startswith("onoise") and not (np.all(np.isfinite(density)) and np.all(density >= 0)):
                    raise MeasurementError(f"comparator noise of {name} is negative or not finite")
            if not (values["inoise_spectrum"][0] > 0):
                raise MeasurementError(f"comparator {k}: no input-referred noise at {COMPARATOR_NOISE_START:g} Hz")
            gain = float(values["onoise_spectrum"][0] / values["inoise_spectrum"][0])
            found.append(integrator_noise(values["frequency"], values["onoise_spectrum"], gain, integration.time))
        return np.array(found)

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
    (low, high), (common_low, common_high) = supply_levels(bench)
    node_part = supply_sensitivity(low, high)
    trips, _ = bench.trip_points(windows=TRIP_WINDOWS)
    noise = bench.noise()

    # Comparators alone at the common modes of the nodes, which move with the supply as the core moves them
    started_alone = time.process_time()
    slope = (common_high - common_low) / (2 * SUPPLY_STEP)
    commons = {group: 0.5 * (common_low + common_high) + slope * offset for group, offset in COMPARATOR_SUPPLIES.items()}
    integrations, class_trips = bench.comparator_trips(commons)
    class_noise = bench.comparator_noise(commons["nominal"], integrations)
    trip_part = trip_shift(per_comparator(class_trips["low"]), per_comparator(class_trips["high"]))
    alone_cpu = time.process_time() - started_alone

    parameters_found = parameters(response, codes, trips, steps["i"], steps["q"],
                                  max(noise["i"].rms, noise["q"].rms), node_part + trip_part, class_noise.max())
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
    worst_supply, sensitivity = phase.worst(list(parameters_found.supply))
    worst_node, node_sensitivity = phase.worst(list(node_part))
    worst_class = int(np.argmax(class_noise))
    ripple = {"": None, "_node": node_part, "_trip": trip_part}
    ripple = {part: model.ripple_shift(parameters_found, BOUNDARY_AMPLITUDE, shifts) for part, shifts in ripple.items()}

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
                ("node_shift_max_mv_per_v", abs(node_sensitivity) * 1e3), ("node_shift_max_comparator", worst_node)]
    figures += [(f"trip_shift_p{k}_mv_per_v", value * 1e3) for k, value in enumerate(trip_part)]
    figures += [(f"ripple_shift{part}_deg", value) for part, value in ripple.items()]
    figures += [("comparator_noise_uv", parameters_found.comparator_noise * 1e6),
                ("comparator_noise_comparator", LEVEL_CLASSES[worst_class][0]),
                ("integration_ps", integrations[worst_class].time * 1e12)]
    for members, value, integration in zip(LEVEL_CLASSES, class_noise, integrations):
        figures += [(f"comparator_noise_p{members[0]}_uv", value * 1e6),
                    (f"integration_p{members[0]}_ps", integration.time * 1e12),
                    (f"latch_threshold_p{members[0]}_mv", integration.threshold * 1e3)]
    for group in COMPARATOR_SUPPLIES:
        figures += [(f"trip_alone_{group}_p{members[0]}_uv", value * 1e6)
                    for members, value in zip(LEVEL_CLASSES, class_trips[group])]
    figures += [
                ("typical_step_i_mv", dac.typical_step(steps_mv["i"])),
                ("typical_step_q_mv", dac.typical_step(steps_mv["q"])),
                ("trim_i_code", codes[0]), ("trim_q_code", codes[1]),
                ("op_fallbacks", bench.fallbacks), ("comparator_alone_cpu_s", alone_cpu),
                ("cpu_s", time.process_time() - started)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    command(main, "model")
