import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import phase
from .phase import COMPARATORS, SECTOR_DEG, MeasurementError

BITS = 5
CODES = 1 << BITS
TONE_AMPLITUDES = (0.15, 0.25, 0.4)  # V, differential peak
RIPPLE_V = 0.015  # half of the specification's 30 mV peak-to-peak supply ripple
TONE_RATIO = 0.12105  # calibration tone over clock frequency (0.968 MHz), from the scan of count error
TONE_SAMPLES = 8192
SEED = 20261220


# ---- PARAMETERS -----------------------------------------------------------------------------------------

@dataclass
class Parameters:
    """Block figures of one corner (and sample), all in volts.

    A projection is P_k = gain_q w_q[k] (Q + offset_q) + gain_i w_i[k] (I + offset_i) + o_k at its node, where
    the transconductors turn input volts into gate-line volts, the array turns gate-line volts into node volts,
    and o_k is what the array and the loads add to the node on their own. The I and Q offsets are taken where
    the sign comparators see them, so o_4 and o_0 are zero.

    supply is the shift of comparator k's effective trip point per supply volt, as words() applies it: the
    comparator's own trip shift less the shift of its node. A node that rises with the supply meets its trip
    point earlier, as a trip point that falls would. comparator_noise is an estimate, the pair's noise over the
    integration phase referred to the node; it leaves out the latch, reset and kT/C noise.
    """

    weights_i: list  # node V per I gate-line V, one a projection (negative where P_k falls with I)
    weights_q: list
    gain_i: float = 1.0  # gate-line V per input V
    gain_q: float = 1.0
    offset_i: float = 0.0  # own input-referred offsets with the DAC at its neutral point
    offset_q: float = 0.0
    projection_offsets: list = field(default_factory=lambda: [0.0] * COMPARATORS)  # o_k at the node
    trips: list = field(default_factory=lambda: [0.0] * COMPARATORS)  # comparator trip points at the node
    input_noise: float = 0.0  # rms, input-referred, each of I and Q (an estimate from .noise)
    comparator_noise: float = 0.0  # rms at the node, each decision (an estimate from .noise)
    supply: list = field(default_factory=lambda: [0.0] * COMPARATORS)  # effective trip shift at the node per supply V
    steps_i: list = field(default_factory=lambda: [2 ** k * 2.2e-3 for k in range(BITS)])  # signed, input-referred
    steps_q: list = field(default_factory=lambda: [2 ** k * 2.2e-3 for k in range(BITS)])

    def __post_init__(self):
        for name, size in (("weights_i", COMPARATORS), ("weights_q", COMPARATORS),
                           ("projection_offsets", COMPARATORS), ("trips", COMPARATORS),
                           ("supply", COMPARATORS), ("steps_i", BITS), ("steps_q", BITS)):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (size,) or not np.all(np.isfinite(values)):
                raise MeasurementError(f"model parameter {name} needs {size} finite values")
            setattr(self, name, values)
        for name in ("gain_i", "gain_q", "offset_i", "offset_q", "input_noise", "comparator_noise"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"model parameter {name} is not a finite number")
            setattr(self, name, float(value))
        if self.input_noise < 0 or self.comparator_noise < 0:
            raise MeasurementError("a noise figure is negative")

    def coefficients(self):
        """(a, b): node volts of each projection per input volt of I and of Q."""
        return self.gain_i * self.weights_i, self.gain_q * self.weights_q


def ideal(node_gain=1.0):
    """A converter with exact angles k x 22.5 deg, no offsets, no noise and the typical DAC."""
    angles = np.radians(SECTOR_DEG * np.arange(COMPARATORS))
    return Parameters(weights_i=list(-node_gain * np.sin(angles)), weights_q=list(node_gain * np.cos(angles)))


def write_parameters(path, parameters):
    record = {name: (value.tolist() if isinstance(value, np.ndarray) else value)
              for name, value in asdict(parameters).items()}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: model parameters missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: garbled ({error})") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a table of parameters")
    known = set(Parameters.__dataclass_fields__)
    if set(record) != known:
        raise MeasurementError(f"{path}: parameters {sorted(known ^ set(record))} missing or unknown")
    try:
        return Parameters(**record)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None


# ---- TRIM -----------------------------------------------------------------------------------------------

def dac_level(steps, code):
    """Input-referred DAC level at a code, from its neutral point (offset binary: half of full scale)."""
    steps = np.asarray(steps, dtype=float)
    level = sum(steps[k] for k in range(BITS) if code >> k & 1)
    return float(level - steps.sum() / 2)


def residual(parameters, codes, injected=(0.0, 0.0)):
    """Input-referred I and Q offsets at the sign comparators with the DACs at codes.

    The sign comparators' trip points count as offsets: comparator 4 flips where P4 = -I meets its trip
    point, comparator 0 where P0 = Q meets its own.
    """
    a, b = parameters.coefficients()
    offset_i = injected[0] + parameters.offset_i + dac_level(parameters.steps_i, codes[0]) - parameters.trips[4] / a[4]
    offset_q = injected[1] + parameters.offset_q + dac_level(parameters.steps_q, codes[1]) - parameters.trips[0] / b[0]
    return offset_i, offset_q


def nearest_codes(parameters, injected=(0.0, 0.0)):
    """The codes that leave the least residual: what an exact calibration ends on."""
    best = []
    for path in range(2):
        residuals = [abs(residual(parameters, (code, code), injected)[path]) for code in range(CODES)]
        best.append(int(np.argmin(residuals)))
    return tuple(best)


# ---- BOUNDARIES -----------------------------------------------------------------------------------------

def node_offsets(parameters, codes, injected=(0.0, 0.0)):
    """Each projection's node voltage with no input: own offsets, injected offsets and the DACs."""
    a, b = parameters.coefficients()
    i = injected[0] + parameters.offset_i + dac_level(parameters.steps_i, codes[0])
    q = injected[1] + parameters.offset_q + dac_level(parameters.steps_q, codes[1])
    return a * i + b * q + parameters.projection_offsets


def boundaries(a, b, offsets, trips, amplitude):
    """The 16 boundaries in input phase (deg) of projections A (a cos phi + b sin phi) + offsets, each cut at its
    comparator's trip point.

    With a cos phi + b sin phi = R sin(phi + psi), comparator k flips up where phi + psi = asin(x) and down
    where phi + psi = 180 deg - asin(x), x = (trip - offset) / (A R). Boundary k is the first, k + 8 the second.
    """
    a, b = np.asarray(a, dtype=float), np.asarray(b, dtype=float)
    size = np.hypot(a, b)
    x = (np.asarray(trips, dtype=float) - np.asarray(offsets, dtype=float)) / (amplitude * size)
    if np.any(np.abs(x) >= 1):
        worst = int(np.argmax(np.abs(x)))
        raise MeasurementError(f"projection {worst}: offset beyond its amplitude, no zero crossing")
    psi = np.degrees(np.arctan2(a, b))
    shift = np.degrees(np.arcsin(x))
    return np.mod(np.concatenate([shift - psi, 180.0 - shift - psi]), 360.0)


def boundary_error(parameters, amplitude, codes=None):
    """(worst boundary error in deg, common rotation in deg) at a trimmed state and no supply ripple."""
    codes = nearest_codes(parameters) if codes is None else codes
    a, b = parameters.coefficients()
    found = boundaries(a, b, node_offsets(parameters, codes), parameters.trips, amplitude)
    rotation, errors = phase.remove_rotation(found)
    return abs(phase.worst(errors)[1]), rotation


def ripple_shift(parameters, amplitude, supply=None, ripple=RIPPLE_V, codes=None):
    """Worst shift in deg of the 16 boundaries when the supply steps by +ripple or -ripple, from the effective
    trip shifts (supply, V at the node per supply V, the parameters' own unless given).

    A trip point moved by d shifts its boundaries by asin((trip + d - offset) / (A R)) - asin((trip - offset) / (A R)).
    """
    codes = nearest_codes(parameters) if codes is None else codes
    supply = parameters.supply if supply is None else np.asarray(supply, dtype=float)
    if supply.shape != (COMPARATORS,) or not np.all(np.isfinite(supply)):
        raise MeasurementError(f"supply shifts need {COMPARATORS} finite values")
    a, b = parameters.coefficients()
    offsets = node_offsets(parameters, codes)
    still = boundaries(a, b, offsets, parameters.trips, amplitude)
    shifts = [phase.wrap(boundaries(a, b, offsets, parameters.trips + sign * ripple * supply, amplitude) - still)
              for sign in (1.0, -1.0)]
    return float(np.max(np.abs(shifts)))


# ---- TONE AND ENOB --------------------------------------------------------------------------------------

def words(parameters, amplitude, phases, codes, rng, ripple=RIPPLE_V):
    """Comparator words for input phases (deg): the projections with noise against the trip points, which the
    supply's square ripple moves by its own sensitivity. The ripple's period is eight clock cycles."""
    a, b = parameters.coefficients()
    radians = np.radians(phases)[:, None]
    noise_i = parameters.input_noise * rng.standard_normal((len(phases), 1))
    noise_q = parameters.input_noise * rng.standard_normal((len(phases), 1))
    levels = a * (amplitude * np.cos(radians) + noise_i) + b * (amplitude * np.sin(radians) + noise_q)
    levels += node_offsets(parameters, codes) + parameters.comparator_noise * rng.standard_normal(levels.shape)
    square = np.where(np.arange(len(phases)) % 8 < 4, ripple, -ripple)[:, None]
    bits = levels > parameters.trips + parameters.supply * square
    return (bits * (1 << np.arange(COMPARATORS))).sum(axis=1)


def tone_phases(samples=TONE_SAMPLES, ratio=TONE_RATIO, start_deg=3.7):
    return np.mod(start_deg + 360.0 * ratio * np.arange(samples), 360.0)


def enob(parameters, amplitude, codes=None, seed=SEED, ripple=RIPPLE_V):
    """Phase ENOB of a tone, with the common rotation of the model's own boundaries removed."""
    codes = nearest_codes(parameters) if codes is None else codes
    a, b = parameters.coefficients()
    rotation, _ = phase.remove_rotation(boundaries(a, b, node_offsets(parameters, codes), parameters.trips, amplitude))
    phases = tone_phases()
    found = words(parameters, amplitude, phases, codes, np.random.default_rng(seed), ripple)
    return phase.phase_enob(phase.phase_errors(found, phases, rotation))


def worst_enob(parameters, amplitudes=TONE_AMPLITUDES, seed=SEED):
    """(amplitude, ENOB) of the tone with the least ENOB."""
    results = [(amplitude, enob(parameters, amplitude, seed=seed)) for amplitude in amplitudes]
    return min(results, key=lambda result: (result[1], result[0]))


def offset_enob(sigma_deg):
    """Phase ENOB of a 4-bit converter whose comparator offsets act as phase noise of sigma_deg rms: the
    quantisation error and the phase noise add in power."""
    return math.log2(360.0 / (math.sqrt(12.0) * math.sqrt(SECTOR_DEG ** 2 / 12.0 + sigma_deg ** 2)))


def imbalance(words_d4):
    """(right - left) / N from the I sign comparator's bits (d4 set for I < 0)."""
    bits = np.asarray(words_d4)
    if bits.size == 0:
        raise MeasurementError("no samples to count")
    left = int(np.count_nonzero(bits))
    return (bits.size - 2 * left) / bits.size


# ---- WORD STREAM ----------------------------------------------------------------------------------------

class Tone:
    """The converter's words on a tone, one a clock cycle, at the trim codes that the logic drives.

    Stands in for the transistors in the logic and trim benches: each call advances the tone by a cycle.
    """

    def __init__(self, parameters, amplitude, ratio=TONE_RATIO, start_deg=3.7, injected=(0.0, 0.0), seed=SEED):
        self.parameters = parameters
        self.amplitude = amplitude
        self.step = 2 * math.pi * ratio
        self.angle = math.radians(start_deg)
        self.injected = injected
        self.rng = np.random.default_rng(seed)
        self.a, self.b = parameters.coefficients()

    def word(self, codes):
        p = self.parameters
        i = self.amplitude * math.cos(self.angle) + p.input_noise * self.rng.standard_normal()
        q = self.amplitude * math.sin(self.angle) + p.input_noise * self.rng.standard_normal()
        self.angle += self.step
        levels = self.a * i + self.b * q + node_offsets(p, codes, self.injected)
        levels += p.comparator_noise * self.rng.standard_normal(COMPARATORS)
        bits = levels > p.trips
        return int((bits * (1 << np.arange(COMPARATORS))).sum())
