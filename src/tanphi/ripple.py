import os
import time
from pathlib import Path

import numpy as np

from . import phase, search
from .bench import STATIC_EDGE, TRIP_STEPS, TRIP_WINDOW_DEG, TRIP_WINDOWS, Converter, command, environment
from .phase import MeasurementError

RIPPLE_V = 0.030  # peak to peak
EDGE_S = 1e-9
PAIRS = 4  # a session takes comparators k and k + 4, which sit at the same node level

# Each window leaves the flip within 0.05 deg; a search that finds no flip in one window takes the next, and a
# narrow window lies on the grid of the one after it, so a flip inside it lands in the same bracket. The supply
# has moved no flip by more than 0.4 deg, and 84 of the 96 short-run cases of the CI run of commit 663c04c by
# under 0.19 deg, so the short runs start in +-0.19 deg. No swept shift of that run passed 0.1 deg.
NEAR_WINDOWS = ((0.1875, 3), (0.75, 5), (3.0, 7), (TRIP_WINDOW_DEG, TRIP_STEPS))
CLEAN_WINDOWS = ((0.4, 4), (3.0, 7), (TRIP_WINDOW_DEG, TRIP_STEPS))
SWEEP_WINDOWS = ((0.1, 2), (0.2, 3), (3.0, 7), (TRIP_WINDOW_DEG, TRIP_STEPS))

# SWEEP OF THE EDGE POSITION
# The swept decision comes from a latch that holds a state, as in operation. One supply edge is centred this
# long before its clock edge: in the regeneration (-1 ns), on the edge, through the settling of the nodes (about
# 8 ns) and of the gate lines (27 ns at ss_cold), on the reset edge and on the earlier decision. Between these
# points, and further back, the shift was flat to the 0.05 deg resolution at every corner.
# Up to the gate lines' settling a run makes one decision from latches held high, with its clock edge late
# enough for the supply edge to come first. The reset edge and the earlier decision need a decision one period
# before the one that is read.
SWEEP_EDGE = 30e-9
HELD_BEFORE_NS = (-1, 0, 2, 8, 27)
CYCLE_BEFORE_NS = (62.5, 125)
SWEEP_DECISIONS = 2


def edge(centre, rising):
    """One supply edge of the ripple as PWL points (time, volts) on top of the corner's supply."""
    if centre - EDGE_S / 2 <= 0:
        raise MeasurementError(f"a supply edge at {centre * 1e9:.2f} ns starts before the run")
    low, high = -RIPPLE_V / 2, RIPPLE_V / 2
    first, last = (low, high) if rising else (high, low)
    return [(0, first), (centre - EDGE_S / 2, first), (centre + EDGE_S / 2, last), (1, last)]


def conditions(edge_time):
    """The short runs' cases: both edges centred on the comparators' clock edge, and both levels."""
    low, high = -RIPPLE_V / 2, RIPPLE_V / 2
    return {
        "rising edge": edge(edge_time, True),
        "falling edge": edge(edge_time, False),
        "low level": [(0, low), (1, low)],
        "high level": [(0, high), (1, high)],
    }


def comparators(pair):
    try:
        pair = int(pair)
    except ValueError:
        raise MeasurementError(f"pair {pair!r} is not a number") from None
    if not 0 <= pair < PAIRS:
        raise MeasurementError(f"pair {pair}: a session takes pair 0 to {PAIRS - 1}")
    return pair, pair + PAIRS


def flip_near(find, centre, windows):
    """The flip phase from find(centre, window, steps), widening the window while no flip is found."""
    flip = search.widening(lambda window, steps: find(centre, window, steps), windows)
    return 0.5 * (flip.low + flip.high)


def worst_case(shifts):
    """The key and shift of the largest shift in a dict; the first of equals."""
    keys = list(shifts)
    index, value = phase.worst([shifts[key] for key in keys])
    return keys[index], value


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    amplitude = float(environment("SIGNOFF_AMP"))
    # The locked row runs the bench with no pair, and that run takes pair 0.
    chosen = comparators(os.environ.get("SIGNOFF_PAIR", "0"))
    converter = Converter(folder, Path.cwd(), amplitude)

    # Trim with no ripple; the shift is taken at these codes throughout
    trim = converter.trim()
    converter.keep_nearer(trim, np.zeros(phase.COMPARATORS))

    cases, swept, clean = {}, {}, {}
    lines = {k: [] for k in chosen}

    # SHORT RUNS FROM THE OPERATING POINT
    # The latches start where the first operating point leaves them, some metastable, as these cases were first run.
    converter.supply([(0, 0), (1, 0)])
    converter.reseed(latches="op")
    for k in chosen:
        lines[k].append(f"comparator {k}, short runs\ncase  flip_deg  shift_deg")
        converter.supply([(0, 0), (1, 0)])
        clean[k] = flip_near(lambda *window: converter.find_flip(k, *window), k * phase.SECTOR_DEG, TRIP_WINDOWS)
        lines[k].append(f"clean  {clean[k]:9.3f}")
        for name, points in conditions(converter.clock_edge).items():
            converter.supply(points)
            flip = flip_near(lambda *window: converter.find_flip(k, *window), clean[k], NEAR_WINDOWS)
            # Rounded so that shifts on the same bisection grid compare equal in the worst pick
            cases[(k, name)] = round(flip - clean[k], 4)
            lines[k].append(f"{name}  {flip:9.3f}  {flip - clean[k]:9.3f}")

    # SWEPT EDGE FROM LATCHES THAT HOLD A STATE
    converter.supply([(0, 0), (1, 0)])
    converter.reseed(latches="high")
    sweeps = ((1, SWEEP_EDGE, HELD_BEFORE_NS, "one decision from latches held high"),
              (SWEEP_DECISIONS, STATIC_EDGE, CYCLE_BEFORE_NS, "a decision one period after another"))
    for k in chosen:
        for decisions, first_edge, positions, how in sweeps:
            def find(centre, window, steps):
                return converter.find_flip(k, centre, window, steps, decisions, first_edge)

            converter.supply([(0, 0), (1, 0)])
            settled = flip_near(find, clean[k], CLEAN_WINDOWS)
            decision = converter.clock_edge
            lines[k].append(f"comparator {k}, swept edge, {how}\nclean  {settled:9.3f}\nedge  before_ns  flip_deg  shift_deg")
            for before_ns in positions:
                for rising in (True, False):
                    converter.supply(edge(decision - before_ns * 1e-9, rising))
                    flip = flip_near(find, settled, SWEEP_WINDOWS)
                    swept[(k, before_ns, rising)] = round(flip - settled, 4)
                    lines[k].append(f"{'rising' if rising else 'falling'}  {before_ns:6.1f}  {flip:9.3f}  {flip - settled:9.3f}")

    with open(folder / "summary.txt", "w") as summary:
        summary.write(f"trim codes I {trim.codes[0]} Q {trim.codes[1]}\n")
        for k in chosen:
            summary.write("\n".join(lines[k]) + "\n")

    edges = [value for (k, name), value in cases.items() if "edge" in name]
    levels = [value for (k, name), value in cases.items() if "level" in name]
    (k, before_ns, rising), swept_worst = worst_case(swept)
    print(f"shift_deg = {abs(phase.worst(list(cases.values()) + list(swept.values()))[1]):.4f}")
    print(f"shift_edge_deg = {abs(phase.worst(edges)[1]):.4f}")
    print(f"shift_level_deg = {abs(phase.worst(levels)[1]):.4f}")
    print(f"shift_swept_deg = {abs(swept_worst):.4f}")
    print(f"swept_worst_comparator = {k}")
    print(f"swept_worst_before_ns = {before_ns:g}")
    print(f"swept_worst_rising = {int(rising)}")
    print(f"trim_i_code = {trim.codes[0]}")
    print(f"trim_q_code = {trim.codes[1]}")
    print(f"op_fallbacks = {converter.fallbacks}")
    for kind in ("static", "cycle"):
        print(f"{kind}_runs = {converter.runs[kind]}")
        print(f"{kind}_run_cpu_s = {converter.cpu[kind] / converter.runs[kind]:.3f}")
    print(f"session_cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    command(main, "ripple")
