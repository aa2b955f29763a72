import math
import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import search
from .bench import START_DECK, Converter, command, environment
from .ngspice import SimulationError
from .phase import MeasurementError, NoFlip

BITS = search.CODE_BITS
CODES = 1 << BITS
INJECTED_MV = 20.0  # the largest offset the calibration must remove, either sign
GAIN_STEP = 0.010  # V, on I and Q at once
TRIP_CODE = 15
# (V either side of the operating-point estimate, steps): 24 mV / 2^9 leaves 0.05 mV. The comparators' own part
# has kept every flip within 3.4 mV of the estimate, so the search starts in +-6 mV on the same grid.
TRIP_WINDOWS = ((0.006, 8), (0.012, 9))
DRIFT_CELSIUS = (-20.0, 85.0)
# The reference is in its own state with V_T ln 8 across R0 and both start-up nodes low
STATE = ("xcore.xref.b", "xcore.xref.e2", "xcore.xref.st", "xcore.xbias.st")
PATHS = ("i", "q")
STEPS_HEADER = "path bit step_mv"
# P4 is -I and P0 is Q: the projection and its comparator for each path
PROJECTION = {"i": 4, "q": 0}


# ---- STEP ARITHMETIC ------------------------------------------------------------------------------------

def levels(steps):
    """Input-referred DAC level of every code, relative to code 0, from the signed step of each bit."""
    steps = _checked(steps)
    return np.array([sum(steps[k] for k in range(BITS) if code >> k & 1) for code in range(CODES)])


def _checked(steps):
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (BITS,):
        raise MeasurementError(f"{BITS} bit steps needed, got {steps.size}")
    if not np.all(np.isfinite(steps)):
        raise MeasurementError("a bit step is not finite")
    return steps


def transitions(steps):
    """The 31 code-to-code steps, c to c + 1."""
    return np.diff(levels(steps))


def largest_step(steps):
    """(code, size) of the largest single code step in magnitude: the step from code to code + 1."""
    moves = transitions(steps)
    code = int(np.argmax(np.abs(moves)))
    return code, float(moves[code])


def typical_step(steps):
    """Full scale over 31 codes."""
    return float(levels(steps)[-1] / (CODES - 1))


def reach(steps):
    """How far the DAC moves its path either way from its neutral point, which is half of full scale."""
    return float(levels(steps)[-1] / 2)


def own_offset(trip_input, code, steps):
    """The part's own input-referred offset at neutral DAC, from the input at which its comparator flips at code.

    The DAC at code adds levels[code] - reach to the input, and the comparator flips where the sum of input,
    own offset and DAC is zero.
    """
    if not math.isfinite(trip_input):
        raise MeasurementError("the trip input is not finite")
    return -trip_input - (levels(steps)[code] - reach(steps))


def reach_margins(steps, offset, injected=INJECTED_MV):
    """Room left for an injected offset of +injected and of -injected, given the part's own offset."""
    room = reach(steps)
    return room - offset - injected, room + offset - injected


def write_steps(path, steps):
    """The signed step of every bit, input-referred in mV, for the model and the trim bench."""
    with open(path, "w") as record:
        record.write(STEPS_HEADER + "\n")
        for name in PATHS:
            for bit, value in enumerate(_checked(steps[name])):
                record.write(f"{name} {bit} {value:.6f}\n")


def read_steps(path):
    """The table that write_steps wrote: {"i": steps, "q": steps}."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or " ".join(lines[0]) != STEPS_HEADER:
        raise MeasurementError(f"{path} does not begin with '{STEPS_HEADER}'")
    table = {name: [math.nan] * BITS for name in PATHS}
    for words in lines[1:]:
        try:
            name, bit, value = words[0], int(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}: garbled line '{' '.join(words)}'") from None
        if len(words) != 3 or name not in PATHS or not 0 <= bit < BITS or not math.isnan(table[name][bit]):
            raise MeasurementError(f"{path}: unexpected line '{' '.join(words)}'")
        table[name][bit] = value
    return {name: _checked(table[name]) for name in PATHS}


def table_of(base, bits, moved, step=GAIN_STEP):
    """(gains, steps, estimate) from the Points at code 0, at each bit alone and at code 0 with step on I and Q.

    Steps are input-referred in mV, signed; estimate is the input in mV that the projection shows at code 0.
    """
    gains = {path: (moved.of(path) - base.of(path)) / step for path in PATHS}
    for path, gain in gains.items():
        if not abs(gain) > 0.1:
            raise MeasurementError(f"gain from {path} to P{PROJECTION[path]} is {gain:.4g}")
    if len(bits) != BITS:
        raise MeasurementError(f"{len(bits)} bit points for {BITS} bits")
    steps = {path: np.array([1e3 * (bit.of(path) - base.of(path)) / gains[path] for bit in bits])
             for path in PATHS}
    estimate = {path: 1e3 * base.of(path) / gains[path] for path in PATHS}
    return gains, steps, estimate


# ---- TRIP SEARCH ----------------------------------------------------------------------------------------

def bisect_pair(decide, lows, highs, steps, names):
    """Bisect two independent flips at once: decide(x, y) returns the two bits, each 0 at its low end and
    1 at its high end. Returns the two flip points. The ends are simulated only where every step fell on
    one side, and a search whose ends agree raises NoFlip naming the comparator.
    """
    lows, highs = list(lows), list(highs)
    starts = (tuple(lows), tuple(highs))
    settled = [[False, False], [False, False]]  # a point below and above was seen
    for _ in range(steps):
        middles = [0.5 * (lows[j] + highs[j]) for j in range(2)]
        bits = decide(*middles)
        for j in range(2):
            if bits[j]:
                highs[j], settled[j][1] = middles[j], True
            else:
                lows[j], settled[j][0] = middles[j], True
    for side, ends in ((0, lows), (1, highs)):
        if not all(settled[j][side] for j in range(2)):
            bits = decide(*ends)
            for j in range(2):
                if not settled[j][side] and bits[j] != side:
                    raise NoFlip(names[j], starts[0][j] * 1e3, starts[1][j] * 1e3)
    return [0.5 * (lows[j] + highs[j]) for j in range(2)]


# ---- SESSION --------------------------------------------------------------------------------------------

@dataclass
class Point:
    """Differential P4 and P0 at an operating point."""

    p4: float
    p0: float

    def of(self, path):
        return self.p4 if path == "i" else self.p0


class DacBench(Converter):
    # A latch left metastable by the first operating point sent later operating points astray in some mismatch
    # samples. The latch holds either state with the clock low, and no projection depends on it.
    extra_saves = STATE
    latches = "nearer"

    def __init__(self, folder, root):
        self.celsius = float(environment("SIGNOFF_TEMP"))
        self.temperature = self.celsius
        self.op_cpu = 0.0
        super().__init__(folder, root, 0.0)

    def _deck(self, name, lines):
        # A later .temp overrides the header's
        return super()._deck(name, [*lines, f".temp {self.temperature:.6g}"])

    def restart(self, celsius):
        """Load the circuit afresh at another temperature, as a run at that temperature starts.

        Operating points at a far temperature that start from this temperature's nodesets fail over to source
        stepping where a comparator's SR latch flips, and source stepping has left the reference in a wrong
        state (a negative drop across R0). A cold start at the new temperature, as every run makes, has not.
        """
        self.temperature = celsius
        self.codes = [0, 0]
        self.session.command("remcirc")
        self.session.source(self._deck(START_DECK, []))
        self.check_alive(self.reseed())

    def point(self, code, i=0.0, q=0.0):
        self.set_codes(code, code)
        self.static_input(i, q)
        cpu, text = self.session.run("op")
        self.op_cpu += cpu
        self.fallbacks += "stepping" in text.lower()
        return self.projections(f"operating point at code {code}")

    def projections(self, what):
        """The last point of the present analysis, after a check of the self-biased blocks' state."""
        values = {name: self.session.vector(name) for name in
                  ("xcore.p4p", "xcore.p4n", "xcore.p0p", "xcore.p0n") + STATE}
        self.session.command("destroy all")
        across = values["xcore.xref.b"] - values["xcore.xref.e2"]
        if np.any(across < 0.03) or np.any(values["xcore.xref.st"] > 0.2) or np.any(values["xcore.xbias.st"] > 0.2):
            raise SimulationError(f"{what}: the bias or the reference left its own state "
                                  f"({1e3 * across.min():.1f} mV across R0)")
        point = Point(values["xcore.p4p"][-1] - values["xcore.p4n"][-1], values["xcore.p0p"][-1] - values["xcore.p0n"][-1])
        if not all(math.isfinite(value) for value in (point.p4, point.p0)):
            raise SimulationError(f"{what}: projections not finite")
        return point

    def table(self):
        """Gains and signed bit steps, input-referred in mV, for both paths from one set of operating points."""
        base = self.point(0)
        bits = [self.point(1 << k) for k in range(BITS)]
        moved = self.point(0, GAIN_STEP, GAIN_STEP)
        return table_of(base, bits, moved)

    def trips(self, steps, estimate):
        """The input of I at which comparator 4 flips and of Q at which comparator 0 flips, at TRIP_CODE."""
        self.set_codes(TRIP_CODE, TRIP_CODE)
        self.reseed()
        # At the trip code the projections cross zero where the DAC level cancels the input
        centre = {path: -1e-3 * (estimate[path] + levels(steps[path])[TRIP_CODE]) for path in PATHS}

        def decide(i, q):
            result = self.static(i, q)
            # d4 is set for I < 0, so its complement rises with I
            return 1 - result.bit(PROJECTION["i"]), result.bit(PROJECTION["q"])

        def find(window, steps):
            return bisect_pair(decide, [centre[path] - window for path in PATHS],
                               [centre[path] + window for path in PATHS], steps, [PROJECTION[path] for path in PATHS])

        return dict(zip(PATHS, search.widening(find, TRIP_WINDOWS)))

    def drift(self, celsius, steps):
        """Typical step of each path at another temperature, same process and supply."""
        if abs(celsius - self.celsius) < 0.01:
            return {path: typical_step(steps[path]) for path in PATHS}
        self.restart(celsius)
        _, other, _ = self.table()
        return {path: typical_step(other[path]) for path in PATHS}


def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    bench = DacBench(folder, Path.cwd())

    # The trip search loads the circuit again at its own code, and the drift at other temperatures. The drift
    # rows judge the nominal part alone, so a mismatch sample skips the two restarts.
    gains, steps, estimate = bench.table()
    trips = bench.trips(steps, estimate)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    drift = {} if sample else {other: bench.drift(other, steps) for other in DRIFT_CELSIUS}

    figures = []
    for path in PATHS:
        table = steps[path]
        size = typical_step(table)
        offset = own_offset(1e3 * trips[path], TRIP_CODE, table)
        # Without the comparator: the input that brings the projection to zero at neutral DAC
        bare = estimate[path] + reach(table)
        code, largest = largest_step(table)
        up, down = reach_margins(table, offset)
        for bit in range(BITS):
            figures.append((f"step_{path}_b{bit}_mv", table[bit]))
        figures += [(f"gain_{path}", gains[path]), (f"typical_step_{path}_mv", size), ("typical_step_mv", size),
                    (f"step_max_{path}_mv", abs(largest)), (f"step_max_{path}_code", code),
                    (f"reach_{path}_mv", reach(table)), (f"own_offset_{path}_mv", offset),
                    (f"own_offset_bare_{path}_mv", bare), (f"reach_margin_{path}_pos_mv", up),
                    (f"reach_margin_{path}_neg_mv", down)]
        if drift:
            cold, hot = (drift[other][path] for other in DRIFT_CELSIUS)
            figures += [(f"step_cold_{path}_mv", cold), (f"step_hot_{path}_mv", hot),
                        ("step_drift_pct", 100 * abs(hot - cold) / size)]

    write_steps(folder / "steps.txt", steps)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(f"op_fallbacks = {bench.fallbacks}")
    print(f"op_cpu_s = {bench.op_cpu:.1f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    command(main, "dac")
