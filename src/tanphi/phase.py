import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COMPARATORS = 8
SECTORS = 16
SECTOR_DEG = 360.0 / SECTORS

# The projections are sampled while the comparator clock is still low on its way up, before the tail
# conducts and kickback reaches the nodes. The word is read on the falling edge, as the logic does.
SAMPLE_FRACTION = 0.2
WORD_FRACTION = 0.5

COLUMNS = ["time", "clk", "vi", "vq"] + [f"p{k}" for k in range(COMPARATORS)] + [f"d{k}" for k in range(COMPARATORS)]
MAGIC = "# tanphi record"
FORMAT = "%.9e"


class MeasurementError(ValueError):
    """A record, search or fit that gives no trustworthy figure."""


class NoFlip(MeasurementError):
    def __init__(self, comparator, low, high):
        super().__init__(f"comparator {comparator}: no flip found between {low:.3f} and {high:.3f} deg")
        self.comparator = comparator


# ---- CODE WORDS ---------------------------------------------------------------------------------------

def code_word(sector):
    """The circular thermometer word d[7:0] of a sector, d0 being bit 0."""
    sector %= SECTORS
    if sector < COMPARATORS:
        return (1 << (sector + 1)) - 1
    return 0xFF & ~((1 << (sector - COMPARATORS + 1)) - 1)


def is_valid(word):
    return word == code_word(sector_of_ones(word))


def sector_of_ones(word):
    ones = bin(word & 0xFF).count("1")
    return ones - 1 if word & 1 else (SECTORS - 1 - ones) % SECTORS


def repair(word):
    """Majority of three neighbours on the ring d0..d7, ~d0..~d7, which mends a single bubble."""
    bits = [(word >> k) & 1 for k in range(COMPARATORS)]
    ring = bits + [1 - bit for bit in bits]
    size = len(ring)
    mended = [int(ring[i - 1] + ring[i] + ring[(i + 1) % size] >= 2) for i in range(COMPARATORS)]
    return sum(bit << k for k, bit in enumerate(mended))


def decode(word):
    """Sector of a word after bubble repair, or None for a word beyond repair."""
    if is_valid(word):
        return sector_of_ones(word)
    mended = repair(word)
    return sector_of_ones(mended) if is_valid(mended) else None


# ---- ANGLES ---------------------------------------------------------------------------------------------

def wrap(degrees):
    """Angle in (-180, 180]."""
    wrapped = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    wrapped = np.where(wrapped == -180.0, 180.0, wrapped)
    return wrapped if wrapped.ndim else float(wrapped)


def sector_of_phase(degrees):
    return np.floor(np.mod(degrees, 360.0) / SECTOR_DEG).astype(int) % SECTORS


def worst(values):
    """(index, value) of the value furthest from zero; the first of equals."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick the worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value to pick the worst from is not finite")
    index = max(range(len(values)), key=lambda i: (abs(values[i]), -i))
    return index, values[index]


# ---- RECORDS --------------------------------------------------------------------------------------------

@dataclass
class Record:
    """Waveforms of a tone run: differential source voltages, projections and comparator outputs."""

    vdd: float
    cycles: int
    time: np.ndarray
    clk: np.ndarray
    vi: np.ndarray
    vq: np.ndarray
    projections: np.ndarray  # (points, 8)
    outputs: np.ndarray  # (points, 8)


def write_record(path, record):
    table = np.column_stack([record.time, record.clk, record.vi, record.vq, record.projections, record.outputs])
    header = f"{MAGIC[2:]} vdd={record.vdd:.6g} cycles={record.cycles}\n" + " ".join(COLUMNS)
    np.savetxt(path, table, fmt=FORMAT, header=header)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: record missing")
    with path.open() as stream:
        first, second = stream.readline(), stream.readline()
    if not first.startswith(MAGIC):
        raise MeasurementError(f"{path}: not a tanphi record (first line {first.strip()[:40]!r})")
    try:
        fields = dict(word.split("=", 1) for word in first[len(MAGIC):].split())
        vdd, cycles = float(fields["vdd"]), int(fields["cycles"])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: header lacks vdd or cycles ({error})") from None
    if second.lstrip("# ").split() != COLUMNS:
        raise MeasurementError(f"{path}: columns are not {' '.join(COLUMNS)}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled line ({error})") from None
    if table.shape[1] != len(COLUMNS) or len(table) < 2:
        raise MeasurementError(f"{path}: {table.shape[1]} columns and {len(table)} lines")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if not 0.5 < vdd < 5 or cycles < 1:
        raise MeasurementError(f"{path}: vdd {vdd} or cycles {cycles} out of range")
    n = COMPARATORS
    return Record(vdd, cycles, table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4:4 + n], table[:, 4 + n:])


def crossings(time, signal, level, rising):
    """Times at which the signal passes the level in one direction, by linear interpolation."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


@dataclass
class Samples:
    """One entry per clock cycle: input phase and projections at the decision, and the word read after it."""

    phase: np.ndarray
    projections: np.ndarray
    words: np.ndarray
    edges: np.ndarray


def sample(record):
    """The last record.cycles decisions of a record. A record that lacks any of them is truncated and fails."""
    rising = crossings(record.time, record.clk, SAMPLE_FRACTION * record.vdd, True)
    falling = crossings(record.time, record.clk, WORD_FRACTION * record.vdd, False)
    reads = [falling[falling > edge][0] for edge in rising if np.any(falling > edge)]
    rising = rising[:len(reads)]
    if len(rising) < record.cycles:
        raise MeasurementError(f"record truncated: {len(rising)} complete clock cycles of {record.cycles}")
    rising, reads = rising[-record.cycles:], np.array(reads[-record.cycles:])

    def at(times, values):
        return np.interp(times, record.time, values)

    phase = np.degrees(np.arctan2(at(rising, record.vq), at(rising, record.vi))) % 360.0
    projections = np.column_stack([at(rising, record.projections[:, k]) for k in range(COMPARATORS)])
    bits = np.column_stack([at(reads, record.outputs[:, k]) > 0.5 * record.vdd for k in range(COMPARATORS)])
    words = (bits * (1 << np.arange(COMPARATORS))).sum(axis=1)
    return Samples(phase, projections, words.astype(int), rising)


# ---- BOUNDARIES -----------------------------------------------------------------------------------------

def boundaries(phase, projections, trips=None):
    """The 16 sector boundaries in input phase, from the sampled projections less each comparator's trip point.

    Boundary k (k < 8) is where P_k rises through its trip point, near k x 22.5 deg, and boundary k + 8 is where
    it falls through it, 180 deg later.
    """
    phase = np.asarray(phase, dtype=float) % 360.0
    projections = np.asarray(projections, dtype=float)
    trips = np.zeros(COMPARATORS) if trips is None else np.asarray(trips, dtype=float)
    if projections.shape != (len(phase), COMPARATORS) or trips.shape != (COMPARATORS,):
        raise MeasurementError(f"projections {projections.shape} and trips {trips.shape} do not fit {len(phase)} phases")
    if len(phase) < 2 * SECTORS:
        raise MeasurementError(f"{len(phase)} samples are too few to locate {SECTORS} boundaries")
    order = np.argsort(phase)
    angle = np.append(phase[order], phase[order][0] + 360.0)
    found = np.empty(SECTORS)
    for k in range(COMPARATORS):
        level = projections[order, k] - trips[k]
        level = np.append(level, level[0])
        for rising, slot in ((True, k), (False, k + COMPARATORS)):
            index = np.flatnonzero((level[:-1] <= 0) & (level[1:] > 0) if rising else (level[:-1] > 0) & (level[1:] <= 0))
            if len(index) != 1:
                raise MeasurementError(f"comparator {k}: {len(index)} {'rising' if rising else 'falling'} crossings, not one")
            i = index[0]
            share = -level[i] / (level[i + 1] - level[i])
            found[slot] = (angle[i] + share * (angle[i + 1] - angle[i])) % 360.0
    return found


def remove_rotation(found):
    """(rotation, residuals): the common rotation of the boundaries, and each one's error without it."""
    errors = wrap(np.asarray(found, dtype=float) - SECTOR_DEG * np.arange(len(found)))
    rotation = math.degrees(math.atan2(np.mean(np.sin(np.radians(errors))), np.mean(np.cos(np.radians(errors)))))
    return rotation, wrap(errors - rotation)


def code_faults(words, phase, rotation, codes=None):
    """Invalid words, and codes more than one sector from the input phase less the common rotation.

    With the encoder's codes given, sectors are judged from them; invalid words still count from the word.
    """
    ideal = sector_of_phase(np.asarray(phase) - rotation)
    codes = [sector_of_ones(int(word)) if is_valid(int(word)) else None for word in words] if codes is None else codes
    if len(codes) != len(words) or len(ideal) != len(words):
        raise MeasurementError(f"{len(words)} words, {len(codes)} codes and {len(ideal)} phases")
    faults = 0
    for word, code, sector in zip(words, codes, ideal):
        if not is_valid(int(word)):
            faults += 1
            continue
        distance = abs(int(code) - int(sector)) % SECTORS
        faults += min(distance, SECTORS - distance) > 1
    return faults


def encoder_mismatches(words, codes):
    """Samples whose encoder code differs from the product decode of the same word (words beyond repair aside)."""
    if len(codes) != len(words):
        raise MeasurementError(f"{len(words)} words and {len(codes)} codes")
    expected = [decode(int(word)) for word in words]
    return sum(sector is not None and sector != int(code) for sector, code in zip(expected, codes))


def read_codes(time, clk, bits, edges, vdd):
    """The encoder's code for each decision: its register, clocked by the next rising edge, read at the falling
    edge after that one. bits holds code[0] to code[3] as voltages."""
    rising = crossings(time, clk, SAMPLE_FRACTION * vdd, True)
    falling = crossings(time, clk, WORD_FRACTION * vdd, False)
    reads = []
    for edge in edges:
        later = rising[rising > edge + 1e-12]
        after = falling[falling > later[0]] if len(later) else []
        if not len(after):
            raise MeasurementError(f"no encoder code after the decision at {edge * 1e9:.1f} ns")
        reads.append(after[0])
    levels = np.column_stack([np.interp(reads, time, bits[:, k]) for k in range(bits.shape[1])])
    if np.any(np.abs(levels - 0.5 * vdd) < 0.25 * vdd):
        raise MeasurementError("an encoder output is between the rails where it is read")
    return ((levels > 0.5 * vdd) * (1 << np.arange(bits.shape[1]))).sum(axis=1).astype(int)


def phase_errors(words, phase, rotation):
    """Code centre less the input phase less the rotation, in degrees. A word beyond repair fails."""
    sectors = [decode(int(word)) for word in words]
    if None in sectors:
        bad = int(words[sectors.index(None)])
        raise MeasurementError(f"word {bad:08b} is beyond repair")
    centres = (np.array(sectors) + 0.5) * SECTOR_DEG
    return wrap(centres - (np.asarray(phase) - rotation))


def phase_enob(errors_deg):
    """Phase ENOB from phase errors: log2(360 / (sqrt(12) x rms))."""
    errors = np.asarray(errors_deg, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no finite phase errors")
    rms = math.sqrt(float(np.mean(errors ** 2)))
    if rms == 0:
        raise MeasurementError("phase error is exactly zero, which no quantizer gives")
    return math.log2(360.0 / (math.sqrt(12.0) * rms))
