import json
import math
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dac, model
from .bench import CLOCK_HZ, command, environment
from .phase import COMPARATORS, MeasurementError

AMPLITUDE = 0.15
AMPLITUDES = (0.25, 0.4)  # V, the datasheet's other calibration tones, judged apart
# Own offset at the sign comparators, trip points included, 1 sigma: the largest of I (2.16 to 2.21 mV) and Q
# (2.64 to 2.72 mV) over the 30 samples of each corner of the dac bench in the CI run of commit a4bb968 (array,
# comparators and reference extracted), rounded up.
OWN_SIGMA = 2.8e-3
OWN_SHIFTS = [(3, 3), (-3, -3), (3, -3), (-3, 3)]  # in sigma, I and Q
INJECTED = [(0.020, 0.020), (-0.020, -0.020), (0.020, -0.020), (-0.020, 0.020),
            (0.0131, -0.0074), (-0.0046, 0.0098), (0.0007, -0.0003)]
# The model's calibration tone and two tones 100 Hz either side of it, none a simple fraction of the clock
TONES_HZ = [model.TONE_RATIO * CLOCK_HZ, model.TONE_RATIO * CLOCK_HZ - 100.0, model.TONE_RATIO * CLOCK_HZ + 100.0]
STARTS_DEG = [3.7, 127.1, 248.9]
# The datasheet's tolerance of the calibration tone, swept in steps at every amplitude. 23/190 of the clock lies
# 21 Hz above the tone, and within about 12 Hz of it the sampled phases form a comb too coarse for 400 mV.
TOLERANCE_HZ = 5.0
SWEEP_STEP_HZ = 1.0
# Input noise of I and Q, rms: the least estimate of the model bench's .noise over the three corners (0.495 mV
# at ss_cold against 0.551 at tt and 0.612 at ff_hot, model bench of the CI run of commit 35dfddd), rounded down.
# Less noise dithers the count less, so a larger figure would flatter the residual.
INPUT_NOISE = 0.49e-3
SEED = 20261221
# The calibration ends within this many cycles even when a window sees no sign change
CAL_CYCLES = 2048 + 3 * (16 + 2304) + 3 * (16 + 4352)
PATHS = dac.PATHS
RESIDUALS_HEADER = "injected_i_mv injected_q_mv shift_i_mv shift_q_mv tone_hz residual_i_mv residual_q_mv amplitude_mv"


# ---- CORNER TABLES --------------------------------------------------------------------------------------

@dataclass
class Table:
    """Input-referred DAC steps (signed) and own offsets of both paths at one temperature, in volts, and the
    gains from I to P4 and Q to P0."""

    celsius: float
    steps: dict
    own: dict
    gains: dict

    def check(self):
        for path in PATHS:
            steps = np.asarray(self.steps[path], dtype=float)
            if steps.shape != (dac.BITS,) or not np.all(np.isfinite(steps)):
                raise MeasurementError(f"{self.celsius} C: {dac.BITS} finite steps of {path} needed")
            if not math.isfinite(self.own[path]) or not math.isfinite(self.gains[path]) or abs(self.gains[path]) < 0.1:
                raise MeasurementError(f"{self.celsius} C: own offset or gain of {path} missing")
        return self

    def record(self):
        return {"celsius": self.celsius, "steps": {path: list(map(float, self.steps[path])) for path in PATHS},
                "own": dict(self.own), "gains": dict(self.gains)}


def table_from(record):
    try:
        return Table(float(record["celsius"]), {path: np.asarray(record["steps"][path], dtype=float) for path in PATHS},
                     {path: float(record["own"][path]) for path in PATHS},
                     {path: float(record["gains"][path]) for path in PATHS}).check()
    except (KeyError, TypeError, ValueError):
        raise MeasurementError("a corner table is garbled") from None


def measure(bench):
    """The step table, gains and own offsets from the dac bench's operating points and trip search."""
    gains, steps, estimate = bench.table()
    trips = bench.trips(steps, estimate)
    own = {path: 1e-3 * dac.own_offset(1e3 * trips[path], dac.TRIP_CODE, steps[path]) for path in PATHS}
    return Table(bench.temperature, {path: 1e-3 * steps[path] for path in PATHS}, own, gains).check()


def opposite(celsius, ends=dac.DRIFT_CELSIUS):
    """The temperatures at which a code calibrated at celsius is judged again: the far end of the range, or
    both ends from inside it."""
    low, high = ends
    if celsius <= low + 0.5:
        return [high]
    if celsius >= high - 0.5:
        return [low]
    return [low, high]


# ---- CASES ----------------------------------------------------------------------------------------------

@dataclass
class Case:
    injected: tuple
    shift: tuple  # the sample's own offset beyond the corner's nominal one, V
    tone_hz: float
    start_deg: float
    seed: int
    amplitude: float = AMPLITUDE


def sweep_hz(tolerance=TOLERANCE_HZ, step=SWEEP_STEP_HZ):
    """Tones across the tolerance around the model's tone, both ends included."""
    count = int(round(tolerance / step))
    return [model.TONE_RATIO * CLOCK_HZ + k * step for k in range(-count, count + 1)]


def cases(sigma=OWN_SIGMA, amplitudes=AMPLITUDES):
    """The 150 mV cases of every tone, start, shift and injected offset; at each other amplitude the model's
    tone with every start, shift and injected offset; then the tolerance sweep at every amplitude, each tone
    with every injected offset, and a shift and a start in turn."""
    if not sigma > 0:
        raise MeasurementError("the own-offset sigma must be positive")
    found, seed = [], SEED

    def add(injected, shift, tone, start, amplitude):
        nonlocal seed
        found.append(Case(injected, (shift[0] * sigma, shift[1] * sigma), tone, start, seed, amplitude))
        seed += 1

    for tone in TONES_HZ:
        for start in STARTS_DEG:
            for shift in OWN_SHIFTS:
                for injected in INJECTED:
                    add(injected, shift, tone, start, AMPLITUDE)
    for amplitude in amplitudes:
        for start in STARTS_DEG:
            for shift in OWN_SHIFTS:
                for injected in INJECTED:
                    add(injected, shift, TONES_HZ[0], start, amplitude)
    for amplitude in (AMPLITUDE, *amplitudes):
        for number, tone in enumerate(sweep_hz()):
            for k, injected in enumerate(INJECTED):
                turn = number + k
                add(injected, OWN_SHIFTS[turn % len(OWN_SHIFTS)], tone, STARTS_DEG[turn % len(STARTS_DEG)], amplitude)
    return found


def parameters(table, case, noise=INPUT_NOISE):
    """The model of one part at a corner: ideal angles, the measured gains, steps and own offset, plus the
    part's shift."""
    part = model.ideal()
    part.gain_i, part.gain_q = abs(table.gains["i"]), abs(table.gains["q"])
    part.steps_i, part.steps_q = np.asarray(table.steps["i"]), np.asarray(table.steps["q"])
    part.offset_i = table.own["i"] + case.shift[0]
    part.offset_q = table.own["q"] + case.shift[1]
    part.input_noise = noise
    return part


def tone(table, case):
    return model.Tone(parameters(table, case), case.amplitude, ratio=case.tone_hz / CLOCK_HZ, start_deg=case.start_deg,
                      injected=case.injected, seed=case.seed)


# ---- WORD STREAM ----------------------------------------------------------------------------------------

class Words:
    """model.Tone for many parts at once: the same equations and noise draws, a word a part a call."""

    BLOCK = 4096

    def __init__(self, tones):
        if not tones:
            raise MeasurementError("no parts to calibrate")
        self.count = len(tones)
        self.a = np.array([part.a for part in tones])
        self.b = np.array([part.b for part in tones])
        self.amplitude = np.array([part.amplitude for part in tones])
        self.step = np.array([part.step for part in tones])
        self.angle = np.array([part.angle for part in tones])
        self.injected = np.array([part.injected for part in tones], dtype=float)
        self.offsets = np.array([(part.parameters.offset_i, part.parameters.offset_q) for part in tones])
        self.noise = np.array([(part.parameters.input_noise, part.parameters.comparator_noise) for part in tones])
        self.trips = np.array([part.parameters.trips for part in tones])
        self.levels = np.array([[[model.dac_level(steps, code) for code in range(model.CODES)]
                                 for steps in (part.parameters.steps_i, part.parameters.steps_q)] for part in tones])
        self.rngs = [part.rng for part in tones]
        self.drawn = np.empty((self.count, 0, 2 + COMPARATORS))
        self.used = 0
        self.parts = np.arange(self.count)
        self.weights = 1 << np.arange(COMPARATORS)

    def _draws(self):
        # Tone takes two normals for I and Q and then one a comparator, in that order, on every word
        if self.used == self.drawn.shape[1]:
            self.drawn = np.stack([rng.standard_normal((self.BLOCK, 2 + COMPARATORS)) for rng in self.rngs])
            self.used = 0
        self.used += 1
        return self.drawn[:, self.used - 1]

    def words(self, codes_i, codes_q):
        draws = self._draws()
        i = self.amplitude * np.cos(self.angle) + self.noise[:, 0] * draws[:, 0]
        q = self.amplitude * np.sin(self.angle) + self.noise[:, 0] * draws[:, 1]
        self.angle = self.angle + self.step
        dac_i = self.levels[self.parts, 0, codes_i]
        dac_q = self.levels[self.parts, 1, codes_q]
        at_i = self.injected[:, 0] + self.offsets[:, 0] + dac_i
        at_q = self.injected[:, 1] + self.offsets[:, 1] + dac_q
        levels = self.a * (i + at_i)[:, None] + self.b * (q + at_q)[:, None]
        levels += self.noise[:, 1:2] * draws[:, 2:]
        return ((levels > self.trips) * self.weights).sum(axis=1)


# ---- RESIDUALS ------------------------------------------------------------------------------------------

def residuals(table, case, codes):
    """Input-referred I and Q offsets at the sign comparators of a part calibrated to codes, judged with the
    table's steps and own offsets."""
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < model.CODES:
            raise MeasurementError(f"trim code {code!r} out of range")
    return tuple(case.injected[k] + table.own[path] + case.shift[k] + model.dac_level(table.steps[path], codes[k])
                 for k, path in enumerate(PATHS))


def worst(values):
    """(index, value) of the largest magnitude; the first wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no residuals, or one that is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def judge(tables, found, cases_run):
    """(worst residual, index of its case) at each table, over both paths and every case."""
    if len(found) != len(cases_run):
        raise MeasurementError(f"{len(found)} calibrations for {len(cases_run)} cases")
    results = []
    for table in tables:
        values = [value for case, codes in zip(cases_run, found) for value in residuals(table, case, codes)]
        index, value = worst(values)
        results.append((value, index // 2))
    return results


# ---- LOGIC ----------------------------------------------------------------------------------------------

def write_cases(path, table, cases_run):
    record = {"table": table.record(),
              "cases": [{"injected": case.injected, "shift": case.shift, "tone_hz": case.tone_hz,
                         "start_deg": case.start_deg, "seed": case.seed, "amplitude": case.amplitude}
                        for case in cases_run]}
    Path(path).write_text(json.dumps(record))


def read_cases(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: trim cases missing")
    try:
        record = json.loads(path.read_text())
        found = [Case(tuple(item["injected"]), tuple(item["shift"]), float(item["tone_hz"]), float(item["start_deg"]),
                      int(item["seed"]), float(item["amplitude"])) for item in record["cases"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: garbled trim cases") from None
    return table_from(record["table"]), found


def read_codes(path, count):
    """The codes that the logic ended on, a pair a case; a part that never finished fails."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: the calibrations wrote no codes")
    try:
        record = json.loads(path.read_text())
        codes = [(int(pair[0]), int(pair[1])) for pair in record["codes"]]
        cycles = [None if value is None else int(value) for value in record["cycles"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError, IndexError):
        raise MeasurementError(f"{path}: garbled codes") from None
    if len(codes) != count or len(cycles) != count:
        raise MeasurementError(f"{path}: {len(codes)} calibrations for {count} cases")
    unfinished = [number for number, value in enumerate(cycles) if value is None]
    if unfinished:
        raise MeasurementError(f"{len(unfinished)} calibrations never asserted cal_done (case {unfinished[0]} first)")
    return codes, cycles


def calibrate(root, folder, table, cases_run):
    """Every case in one Verilator run under cocotb, each part its own instance of the logic.

    Every part starts from reset, so two-state simulation loses nothing here; Icarus took three times the CPU for
    the same codes.
    """
    from cocotb_tools.runner import get_runner

    from .logic import SOURCES

    folder = Path(folder).resolve()
    write_cases(folder / "trim_cases.json", table, cases_run)
    runner = get_runner("verilator")
    build = folder / "cocotb"
    # Only the top ports are read, and public internals of every instance doubled the build's CPU
    runner.build(sources=[root / name for name in SOURCES] + [root / "benches/trim_array.sv"],
                 hdl_toplevel="trim_array", build_dir=build, timescale=("1ns", "1ps"),
                 build_args=["--no-public-flat-rw", "--public-depth", "1"],
                 parameters={"COUNT": len(cases_run)}, always=True, log_file=folder / "cocotb_build.log")
    # The runner hands the simulator this process's import path
    sys.path[:0] = [str(root / "src"), str(root / "benches")]
    results = runner.test(test_module="trim_tb", hdl_toplevel="trim_array", build_dir=build, test_dir=folder,
                          extra_env={"TRIM_DIR": str(folder)}, seed=1, log_file=folder / "cocotb.log")
    if not Path(results).is_file():
        raise MeasurementError(f"the cocotb bench wrote no results, see {folder / 'cocotb.log'}")
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        if case.find("failure") is not None or case.find("error") is not None:
            raise MeasurementError(f"cocotb test {case.get('name')} failed, see {folder / 'cocotb.log'}")
    return read_codes(folder / "trim_codes.json", len(cases_run))


# ---- BENCH ----------------------------------------------------------------------------------------------

def main():
    started = time.process_time()
    folder = Path(environment("SIGNOFF_DIR"))
    root = Path.cwd()

    # Transistors at the corner, then at the opposite temperature with the same process and supply
    bench = dac.DacBench(folder, root)
    here = measure(bench)
    others = []
    for celsius in opposite(bench.celsius):
        bench.restart(celsius)
        others.append(measure(bench))
    bench.session.close()
    spice_cpu = time.process_time() - started

    cases_run = cases()
    codes, cycles = calibrate(root, folder, here, cases_run)
    groups = {amplitude: [k for k, case in enumerate(cases_run) if case.amplitude == amplitude]
              for amplitude in (AMPLITUDE, *AMPLITUDES)}

    def worst_of(tables, chosen):
        return judge(tables, [codes[k] for k in chosen], [cases_run[k] for k in chosen])

    base = groups[AMPLITUDE]
    (value, index), = worst_of([here], base)
    index = base[index]
    drift = worst_of(others, base)
    worse = max(range(len(others)), key=lambda k: abs(drift[k][0]))
    drift_value, drift_index = drift[worse]
    drift_index = base[drift_index]
    rails = sum(code in (0, model.CODES - 1) for pair in codes for code in pair)

    # Every case's residuals, for the datasheet
    with open(folder / "residuals.txt", "w") as table_file:
        table_file.write(RESIDUALS_HEADER + "\n")
        for case, pair in zip(cases_run, codes):
            left = residuals(here, case, pair)
            table_file.write(f"{1e3 * case.injected[0]:.3f} {1e3 * case.injected[1]:.3f} {1e3 * case.shift[0]:.3f} "
                             f"{1e3 * case.shift[1]:.3f} {case.tone_hz:.1f} {1e3 * left[0]:.4f} {1e3 * left[1]:.4f} "
                             f"{1e3 * case.amplitude:.0f}\n")

    for table in [here, *others]:
        label = f"{'m' if table.celsius < 0 else ''}{abs(table.celsius):g}c"
        for path in PATHS:
            print(f"step_{path}_{label}_mv = {1e3 * dac.typical_step(table.steps[path]):.4f}")
            print(f"own_offset_{path}_{label}_mv = {1e3 * table.own[path]:.4f}")
    for number, tone_hz in enumerate(TONES_HZ):
        chosen = [k for k in base if cases_run[k].tone_hz == tone_hz]
        (tone_value, _), = worst_of([here], chosen)
        print(f"tone{number}_hz = {tone_hz:.1f}")
        print(f"residual_tone{number}_mv = {1e3 * abs(tone_value):.4f}")
    swept = sweep_hz()
    for amplitude, chosen in groups.items():
        (amplitude_value, _), = worst_of([here], chosen)
        (sweep_value, sweep_index), = worst_of([here], [k for k in chosen if cases_run[k].tone_hz in swept])
        print(f"residual_{1e3 * amplitude:.0f}mv_mv = {1e3 * abs(amplitude_value):.4f}")
        print(f"residual_sweep_{1e3 * amplitude:.0f}mv_mv = {1e3 * abs(sweep_value):.4f}")
    others_worst = [(k, value) for k in (k for amplitude in AMPLITUDES for k in groups[amplitude])
                    for value in residuals(here, cases_run[k], codes[k])]
    amplitudes_index, amplitudes_value = max(others_worst, key=lambda item: abs(item[1]))
    for label, number in (("", index), (" of the other amplitudes", amplitudes_index)):
        case = cases_run[number]
        print(f"worst case{label}: {1e3 * case.amplitude:.0f} mV, injected {case.injected}, shift {case.shift}, "
              f"tone {case.tone_hz:.1f} Hz, start {case.start_deg} deg, codes {codes[number]}")
    drift_case = cases_run[drift_index]
    print(f"worst case at {others[worse].celsius:g} C: injected {drift_case.injected}, shift {drift_case.shift}, "
          f"codes {codes[drift_index]}")
    print(f"cases = {len(cases_run)}")
    print(f"sweep = {len(swept)} tones from {swept[0] - swept[len(swept) // 2]:+.0f} to "
          f"{swept[-1] - swept[len(swept) // 2]:+.0f} Hz")
    print(f"codes_at_rail = {rails}")
    print(f"cal_cycles_max = {max(cycles)}")
    print(f"residual_mv = {1e3 * abs(value):.4f}")
    print(f"residual_amplitudes_mv = {1e3 * abs(amplitudes_value):.4f}")
    print(f"residual_drift_mv = {1e3 * abs(drift_value):.4f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"spice_cpu_s = {spice_cpu:.1f}")
    print(f"logic_cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    command(main, "trim")
