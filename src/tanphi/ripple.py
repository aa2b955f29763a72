import time
from pathlib import Path

import numpy as np

from . import phase
from .bench import TRIP_STEPS, TRIP_WINDOW_DEG, Converter, command, environment
from .phase import NoFlip

RIPPLE_V = 0.030  # peak to peak
EDGE_S = 1e-9
NEAR_WINDOW_DEG = 3.0
NEAR_STEPS = 7  # 6 deg / 2^7 leaves 0.05 deg


def conditions(edge_time):
    """Supply ripple cases as PWL points: both edges centred on the comparators' clock edge, and both levels."""
    low, high = -RIPPLE_V / 2, RIPPLE_V / 2
    start, end = edge_time - EDGE_S / 2, edge_time + EDGE_S / 2
    return {
        "rising edge": [(0, low), (start, low), (end, high), (1, high)],
        "falling edge": [(0, high), (start, high), (end, low), (1, low)],
        "low level": [(0, low), (1, low)],
        "high level": [(0, high), (1, high)],
    }


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    amplitude = float(environment("SIGNOFF_AMP"))
    converter = Converter(folder, Path.cwd(), amplitude)

    # Trim with no ripple; the shift is taken at these codes throughout
    trim = converter.trim()
    converter.keep_nearer(trim, np.zeros(phase.COMPARATORS))

    shifts = {}
    with open(folder / "summary.txt", "w") as summary:
        summary.write(f"trim codes I {trim.codes[0]} Q {trim.codes[1]}\ncomparator  case  flip_deg  shift_deg\n")
        for k in range(phase.COMPARATORS):
            converter.supply([(0, 0), (1, 0)])
            clean = converter.find_flip(k, k * phase.SECTOR_DEG, TRIP_WINDOW_DEG, TRIP_STEPS)
            clean_deg = 0.5 * (clean.low + clean.high)
            summary.write(f"{k:10d}  clean  {clean_deg:9.3f}\n")
            for name, points in conditions(converter.clock_edge).items():
                converter.supply(points)
                try:
                    flip = converter.find_flip(k, clean_deg, NEAR_WINDOW_DEG, NEAR_STEPS)
                except NoFlip:
                    flip = converter.find_flip(k, clean_deg, TRIP_WINDOW_DEG, TRIP_STEPS)
                shift = 0.5 * (flip.low + flip.high) - clean_deg
                shifts[(k, name)] = shift
                summary.write(f"{k:10d}  {name}  {0.5 * (flip.low + flip.high):9.3f}  {shift:9.3f}\n")

    edges = [value for (k, name), value in shifts.items() if "edge" in name]
    levels = [value for (k, name), value in shifts.items() if "level" in name]
    print(f"shift_deg = {abs(phase.worst(list(shifts.values()))[1]):.4f}")
    print(f"shift_edge_deg = {abs(phase.worst(edges)[1]):.4f}")
    print(f"shift_level_deg = {abs(phase.worst(levels)[1]):.4f}")
    print(f"trim_i_code = {trim.codes[0]}")
    print(f"trim_q_code = {trim.codes[1]}")
    print(f"op_fallbacks = {converter.fallbacks}")
    print(f"session_cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    command(main, "ripple")
