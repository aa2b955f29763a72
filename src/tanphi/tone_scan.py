import argparse
import math
from pathlib import Path

import numpy as np

from . import model
from .bench import CLOCK_HZ
from .phase import MeasurementError

AMPLITUDE = 0.15  # V, the calibration tone
SCAN_AMPLITUDES = (0.15, 0.4)  # V, the least and the largest calibration tone
COUNT_SAMPLES = 2048
FINE_PERIODS = 496  # whole tone periods in the windows of bits 1 and 0 and the neighbour
NOISE = 0.49e-3  # V rms at each input, the least corner's estimate, as in the trim bench
NOISE_SEED = 20261221
COARSE_STARTS = 16
NEAR_STEP = 0.0005
REACH = 0.034  # V either way, 15.5 steps of 2.2 mV
NEAR_ZERO = 0.0035  # V, where a window's decision can go either way: one and a half steps
OFFSET_STEP = 0.00025
START_PHASES = 64
LOW_HZ, HIGH_HZ, STEP_HZ = 0.80e6, 1.15e6, 100.0
PICK_LOW_HZ, PICK_HIGH_HZ = 0.90e6, 1.05e6
FINE_SPAN_HZ, FINE_STEP_HZ = 500.0, 20.0
CLOSE_SPAN_HZ, CLOSE_STEP_HZ = 25.0, 1.0
SPIKE_RATIO = 1.5  # a tone whose error exceeds the model tone's by this factor lies on a spike
# Bluetooth Core Specification, Vol 6 Part A, radio frequency tolerance: the carrier may sit +-150 kHz off,
# drift included, and the IF moves with it
IF_TOLERANCE_HZ = 150e3
HEADER = "tone_hz ratio reach_counts reach_mv near_counts near_mv"


# ---- COUNT ERROR ----------------------------------------------------------------------------------------

def offset_from_count(left, samples, amplitude=AMPLITUDE):
    """The I offset that a uniform-phase tone needs to put `left` of `samples` in the left half-plane.

    d4 is set for I = A cos(phi) + e < 0, whose share is 1 - acos(-e/A)/pi, so e = A cos(pi left/samples).
    """
    left = np.asarray(left, dtype=float)
    if samples <= 0 or np.any(left < 0) or np.any(left > samples) or not np.all(np.isfinite(left)):
        raise MeasurementError(f"a count of {samples} samples out of range")
    return amplitude * np.cos(np.pi * left / samples)


def left_counts(ratio, offsets, starts_deg, samples=COUNT_SAMPLES, amplitude=AMPLITUDE):
    """d4 counts of a window (rows: start phases, columns: offsets) on the model's tone."""
    counts = np.empty((len(starts_deg), len(offsets)), dtype=int)
    thresholds = -np.asarray(offsets, dtype=float) / amplitude
    for row, start in enumerate(starts_deg):
        cosines = np.sort(np.cos(np.radians(model.tone_phases(samples, ratio, start))))
        counts[row] = np.searchsorted(cosines, thresholds)
    return counts


def count_error(counts, offsets, samples=COUNT_SAMPLES, amplitude=AMPLITUDE):
    """(counts, volts): worst distance of window counts (rows: start phases, columns: offsets) from the
    uniform-phase count, and the input-referred error that it makes."""
    offsets = np.asarray(offsets, dtype=float)
    counts = np.asarray(counts)
    if offsets.size == 0 or counts.ndim != 2 or counts.shape[0] == 0 or counts.shape[1] != offsets.size:
        raise MeasurementError("no counts, or counts that do not match their offsets")
    ideal = samples * (1 - np.arccos(-offsets / amplitude) / np.pi)
    error_v = np.abs(offset_from_count(counts, samples, amplitude) - offsets)
    return float(np.abs(counts - ideal).max()), float(error_v.max())


def period_counts(ratio, offsets, starts_deg, periods=FINE_PERIODS, amplitude=AMPLITUDE, noise=0.0,
                  seed=NOISE_SEED):
    """(left, total) of a window of whole tone periods opened on a rising edge of d4 (rows: start phases,
    columns: offsets), with input noise of the given rms on every sample."""
    offsets = np.asarray(offsets, dtype=float)
    if not 0 < ratio < 0.5 or periods < 1 or noise < 0:
        raise MeasurementError("a tone ratio, a period count or a noise figure out of range")
    samples = int(math.ceil((periods + 2) / ratio)) + 2
    phases = np.radians(np.array([model.tone_phases(samples, ratio, start) for start in starts_deg]))
    level = amplitude * np.cos(phases)[:, None, :] + offsets[None, :, None]
    if noise > 0:
        level = level + noise * np.random.default_rng(seed).standard_normal(level.shape)
    left = level < 0
    rises = np.cumsum(left[..., 1:] & ~left[..., :-1], axis=-1)
    if np.any(rises[..., -1] < periods + 1):
        raise MeasurementError("a window saw fewer sign changes than its periods")
    inside = (rises >= 1) & (rises <= periods)
    return (left[..., 1:] & inside).sum(axis=-1), inside.sum(axis=-1)


def period_error(left, total, offsets, amplitude=AMPLITUDE):
    """Worst input-referred error of the offsets that windows of whole periods imply (volts)."""
    left, total = np.asarray(left, dtype=float), np.asarray(total, dtype=float)
    if left.size == 0 or left.shape != total.shape or np.any(total <= 0) or np.any(left > total):
        raise MeasurementError("no window counts, or counts that do not fit their windows")
    implied = amplitude * np.cos(np.pi * left / total)
    return float(np.abs(implied - np.asarray(offsets, dtype=float)[None, :]).max())


def period_scan(tones_hz, amplitude, starts=START_PHASES, near=NEAR_ZERO, step=NEAR_STEP, noise=NOISE):
    """One row a tone: (tone, ratio, worst error near zero in volts) of the fine windows with noise."""
    starts_deg = (np.arange(starts) + 0.37) * 360.0 / starts
    offsets = np.arange(-near, near + step / 2, step)
    rows = []
    for number, tone in enumerate(tones_hz):
        left, total = period_counts(tone / CLOCK_HZ, offsets, starts_deg, amplitude=amplitude, noise=noise,
                                    seed=NOISE_SEED + number)
        rows.append((tone, tone / CLOCK_HZ, period_error(left, total, offsets, amplitude)))
    return np.array(rows)


# ---- SCAN -----------------------------------------------------------------------------------------------

def scan(tones_hz, starts=START_PHASES, reach=REACH, near=NEAR_ZERO):
    """One row a tone: (tone, ratio, counts and volts over the reach, counts and volts near zero)."""
    starts_deg = (np.arange(starts) + 0.37) * 360.0 / starts
    wide = np.arange(-reach, reach + OFFSET_STEP / 2, OFFSET_STEP)
    rows = []
    inside = np.abs(wide) <= near + 1e-12
    for tone in tones_hz:
        ratio = tone / CLOCK_HZ
        counts = left_counts(ratio, wide, starts_deg)
        rows.append((tone, ratio, *count_error(counts, wide), *count_error(counts[:, inside], wide[inside])))
    return np.array(rows)


def pick(table, low=PICK_LOW_HZ, high=PICK_HIGH_HZ):
    """Row index of the tone with the least near-zero error (volts) between low and high; the lower tone wins a
    tie."""
    if table.ndim != 2 or len(table) == 0 or not np.all(np.isfinite(table)):
        raise MeasurementError("the scan table is empty or not finite")
    inside = np.flatnonzero((table[:, 0] >= low) & (table[:, 0] <= high))
    if inside.size == 0:
        raise MeasurementError("no scanned tone lies in the range to pick from")
    return int(inside[np.argmin(table[inside, 5])])


def spread(table, column=5):
    """(median, 90th percentile, worst, tone of the worst) of a column over the rows given."""
    if len(table) == 0:
        raise MeasurementError("no tones to summarise")
    worst = int(np.argmax(table[:, column]))
    return (float(np.median(table[:, column])), float(np.percentile(table[:, column], 90)),
            float(table[worst, column]), float(table[worst, 0]))


def flat_band(table, index, limit, column=5):
    """(low, high) tone of the contiguous run of scanned tones around row index whose figure stays within
    limit."""
    if table[index, column] > limit:
        return table[index, 0], table[index, 0]
    low = high = index
    while low > 0 and table[low - 1, column] <= limit:
        low -= 1
    while high < len(table) - 1 and table[high + 1, column] <= limit:
        high += 1
    return table[low, 0], table[high, 0]


def write_table(path, table):
    lines = [HEADER] + [f"{row[0]:.1f} {row[1]:.7f} {row[2]:.2f} {1e3 * row[3]:.4f} {row[4]:.2f} {1e3 * row[5]:.4f}"
                        for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: scan table missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise MeasurementError(f"{path} does not begin with '{HEADER}'")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: garbled line") from None
    if table.ndim != 2 or table.shape[1] != 6 or len(table) == 0:
        raise MeasurementError(f"{path}: rows of 6 figures needed")
    table[:, [3, 5]] *= 1e-3
    return table


# ---- PLOT -----------------------------------------------------------------------------------------------

def plot(path, table, chosen, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    for column, amplitude in enumerate(SCAN_AMPLITUDES, start=2):
        axis.semilogy(table[:, 0] - chosen, 1e3 * table[:, column], lw=0.8, marker=".", ms=3,
                      label=f"{1e3 * amplitude:.0f} mV, offsets within 3.5 mV")
    axis.set_xlabel(f"tone less {chosen / 1e3:.2f} kHz (Hz), clock 8 MHz")
    axis.set_ylabel("count error (mV, input)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def table_model(scans):
    """The fine scan's error at the model's tone for the largest amplitude."""
    fine = scans["fine"]
    return float(fine[int(np.argmin(np.abs(fine[:, 1] - model.TONE_RATIO))), 1 + len(SCAN_AMPLITUDES)])


def write_period_table(path, table, header):
    lines = [header] + [f"{row[0]:.1f} {row[1]:.9f} " + " ".join(f"{1e3 * value:.4f}" for value in row[2:])
                        for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Count error of the calibration against tone frequency (model)")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--step-hz", type=float, default=STEP_HZ)
    options = parser.parse_args(arguments)
    options.folder.mkdir(parents=True, exist_ok=True)
    present_hz = model.TONE_RATIO * CLOCK_HZ
    header = "tone_hz ratio " + " ".join(f"near_{1e3 * amplitude:.0f}mv_mv" for amplitude in SCAN_AMPLITUDES)

    # Windows of whole periods with noise: coarse scan over the band, fine and close ones around the tone
    tones = np.arange(LOW_HZ, HIGH_HZ + options.step_hz / 2, options.step_hz)
    table = period_scan(tones, max(SCAN_AMPLITUDES), starts=COARSE_STARTS)
    write_period_table(options.folder / "tone_scan.txt", table, f"tone_hz ratio near_{1e3 * max(SCAN_AMPLITUDES):.0f}mv_mv")
    scans = {}
    for name, span, step in (("fine", FINE_SPAN_HZ, FINE_STEP_HZ), ("close", CLOSE_SPAN_HZ, CLOSE_STEP_HZ)):
        around = np.arange(present_hz - span, present_hz + span + step / 2, step)
        columns = [period_scan(around, amplitude)[:, 2] for amplitude in SCAN_AMPLITUDES]
        scans[name] = np.column_stack([around, around / CLOCK_HZ, *columns])
        write_period_table(options.folder / f"tone_scan_{name}.txt", scans[name], header)

    # Fixed windows of 2048 samples without noise, the design before, at the tone
    offsets = np.arange(-NEAR_ZERO, NEAR_ZERO + OFFSET_STEP / 2, OFFSET_STEP)
    starts_deg = (np.arange(START_PHASES) + 0.37) * 360.0 / START_PHASES
    fixed = count_error(left_counts(model.TONE_RATIO, offsets, starts_deg), offsets)

    plot(options.folder / "tone_scan.png", scans["fine"], present_hz,
         f"Count error, model (make tone-scan), windows of {FINE_PERIODS} periods, noise {1e3 * NOISE:.2f} mV rms")

    lines = [f"tones = {len(table)} from {LOW_HZ / 1e6:.3f} to {HIGH_HZ / 1e6:.3f} MHz in {options.step_hz:.0f} Hz, "
             f"{1e3 * max(SCAN_AMPLITUDES):.0f} mV, {COARSE_STARTS} start phases",
             f"model_tone_hz = {present_hz:.1f} (ratio {model.TONE_RATIO})",
             f"fixed_2048_near_mv = {1e3 * fixed[1]:.4f} (150 mV, no noise, {fixed[0]:.2f} counts)"]
    index = int(np.argmin(np.abs(scans["fine"][:, 0] - present_hz)))
    for column, amplitude in enumerate(SCAN_AMPLITUDES, start=2):
        label = f"{1e3 * amplitude:.0f}mv"
        lines.append(f"model_near_{label}_mv = {1e3 * scans['fine'][index, column]:.4f}")
        for name, span in (("fine", FINE_SPAN_HZ), ("close", CLOSE_SPAN_HZ)):
            median, high, worst, worst_hz = spread(scans[name], column)
            lines.append(f"{name}_near_{label}_mv = median {1e3 * median:.3f}, 90% {1e3 * high:.3f}, worst {1e3 * worst:.3f} "
                         f"at {worst_hz - present_hz:+.0f} Hz (+-{span:.0f} Hz)")
        centre = int(np.argmin(np.abs(scans["close"][:, 0] - present_hz)))
        limit = SPIKE_RATIO * scans["close"][centre, column]
        flat = flat_band(scans["close"], centre, limit, column)
        lines.append(f"flat_{label}_hz = {flat[0] - present_hz:+.0f} {flat[1] - present_hz:+.0f} (contiguous, error within "
                     f"{SPIKE_RATIO:g} times that at the model's tone, {1e3 * limit:.3f} mV, {CLOSE_STEP_HZ:.0f} Hz steps)")
    median, high, worst, worst_hz = spread(table, 2)
    lines.append(f"band_near_mv = median {1e3 * median:.3f}, 90% {1e3 * high:.3f}, worst {1e3 * worst:.3f} at "
                 f"{worst_hz:.0f} Hz ({1e3 * max(SCAN_AMPLITUDES):.0f} mV)")
    inside = table[np.abs(table[:, 0] - present_hz) <= IF_TOLERANCE_HZ]
    median, high, worst, worst_hz = spread(inside, 2)
    lines.append(f"if_band_near_mv = median {1e3 * median:.3f}, 90% {1e3 * high:.3f}, worst {1e3 * worst:.3f} at "
                 f"{worst_hz:.0f} Hz (+-{IF_TOLERANCE_HZ / 1e3:.0f} kHz, {1e3 * max(SCAN_AMPLITUDES):.0f} mV)")
    lines.append(f"band_within_model = {np.mean(table[:, 2] <= SPIKE_RATIO * table_model(scans)):.4f} of tones "
                 f"(error within {SPIKE_RATIO:g} times that at the model's tone, {1e3 * max(SCAN_AMPLITUDES):.0f} mV)")
    (options.folder / "tone_scan_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
