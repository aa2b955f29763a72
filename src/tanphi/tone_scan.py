import argparse
import math
from pathlib import Path

import numpy as np

from . import model
from .bench import CLOCK_HZ
from .phase import MeasurementError

AMPLITUDE = 0.15  # V, the calibration tone
COUNT_SAMPLES = 2048
REACH = 0.034  # V either way, 15.5 steps of 2.2 mV
NEAR_ZERO = 0.0035  # V, where a window's decision can go either way: one and a half steps
OFFSET_STEP = 0.00025
START_PHASES = 64
LOW_HZ, HIGH_HZ, STEP_HZ = 0.80e6, 1.15e6, 100.0
PICK_LOW_HZ, PICK_HIGH_HZ = 0.90e6, 1.05e6
FINE_SPAN_HZ, FINE_STEP_HZ = 500.0, 20.0
COUNT_BUDGET = 0.4e-3  # V, the residual budget's share for the count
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
    axis.semilogy(table[:, 0] / 1e6, 1e3 * table[:, 3], lw=0.6, color="0.6", label="offsets within the reach")
    axis.semilogy(table[:, 0] / 1e6, 1e3 * table[:, 5], lw=0.8, color="C0", label="offsets within 3.5 mV")
    axis.axhline(1e3 * COUNT_BUDGET, color="C3", lw=0.8, ls="--", label="budget 0.4 mV")
    axis.axvline(chosen / 1e6, color="C2", lw=0.8)
    axis.axvspan((chosen - IF_TOLERANCE_HZ) / 1e6, (chosen + IF_TOLERANCE_HZ) / 1e6, color="C2", alpha=0.08)
    axis.set_xlabel("tone (MHz), clock 8 MHz")
    axis.set_ylabel("count error (mV, input)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Count error of the calibration against tone frequency (model)")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--step-hz", type=float, default=STEP_HZ)
    options = parser.parse_args(arguments)
    options.folder.mkdir(parents=True, exist_ok=True)

    # Coarse scan over the band, and a fine one around the model's tone
    tones = np.arange(LOW_HZ, HIGH_HZ + options.step_hz / 2, options.step_hz)
    table = scan(tones)
    write_table(options.folder / "tone_scan.txt", table)
    present_hz = model.TONE_RATIO * CLOCK_HZ
    fine = scan(np.arange(present_hz - FINE_SPAN_HZ, present_hz + FINE_SPAN_HZ + FINE_STEP_HZ / 2, FINE_STEP_HZ))
    write_table(options.folder / "tone_scan_fine.txt", fine)

    index = pick(table)
    present = int(np.argmin(np.abs(fine[:, 1] - model.TONE_RATIO)))
    tolerance = table[np.abs(table[:, 0] - present_hz) <= IF_TOLERANCE_HZ]
    flat = flat_band(fine, present, COUNT_BUDGET)
    wide_stats, fine_stats = spread(tolerance), spread(fine)
    plot(options.folder / "tone_scan.png", table, present_hz,
         f"Count error, model (make tone-scan), 150 mV, {COUNT_SAMPLES} samples, {START_PHASES} start phases")

    lines = [
        f"tones = {len(table)} from {LOW_HZ / 1e6:.3f} to {HIGH_HZ / 1e6:.3f} MHz in {options.step_hz:.0f} Hz",
        f"model_tone_hz = {present_hz:.1f} (ratio {model.TONE_RATIO})",
        f"model_near_mv = {1e3 * fine[present, 5]:.4f} ({fine[present, 4]:.2f} counts)",
        f"model_reach_mv = {1e3 * fine[present, 3]:.4f} ({fine[present, 2]:.2f} counts)",
        f"least_tone_hz = {table[index, 0]:.1f} (ratio {table[index, 1]:.7f}, near {1e3 * table[index, 5]:.4f} mV, "
        f"least between {PICK_LOW_HZ / 1e6:.2f} and {PICK_HIGH_HZ / 1e6:.2f} MHz)",
        f"within_budget_hz = {flat[0] - present_hz:+.0f} {flat[1] - present_hz:+.0f} "
        f"(contiguous, near-zero error within {1e3 * COUNT_BUDGET:.1f} mV, {FINE_STEP_HZ:.0f} Hz steps)",
        f"fine_near_mv = median {1e3 * fine_stats[0]:.3f}, 90% {1e3 * fine_stats[1]:.3f}, worst {1e3 * fine_stats[2]:.3f} "
        f"at {fine_stats[3] - present_hz:+.0f} Hz (+-{FINE_SPAN_HZ:.0f} Hz)",
        f"tolerance_near_mv = median {1e3 * wide_stats[0]:.3f}, 90% {1e3 * wide_stats[1]:.3f}, "
        f"worst {1e3 * wide_stats[2]:.3f} at {wide_stats[3]:.0f} Hz (+-{IF_TOLERANCE_HZ / 1e3:.0f} kHz)",
        f"tolerance_within_budget = {np.mean(tolerance[:, 5] <= COUNT_BUDGET):.4f} of tones",
    ]
    (options.folder / "tone_scan_summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
