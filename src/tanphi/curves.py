import argparse
from pathlib import Path

import numpy as np

from . import model
from .bench import command
from .phase import MeasurementError
from .plot import finish
from .trim import RESIDUALS_HEADER

AMPLITUDES = np.linspace(0.1, 0.5, 17)
TRACE_HEADER = "cycle trim_i trim_q"
RESIDUALS_COLUMNS = RESIDUALS_HEADER.split()
CLOCK_HZ = 8e6


def read_trace(path):
    """(cycles, I codes, Q codes) from the logic bench's calibration trace."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: calibration trace missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or " ".join(lines[0]) != TRACE_HEADER:
        raise MeasurementError(f"{path}: does not begin with '{TRACE_HEADER}'")
    try:
        table = np.array([[int(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: garbled line") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 2:
        raise MeasurementError(f"{path}: {len(table)} entries of three numbers needed")
    if np.any(np.diff(table[:, 0]) < 0) or np.any((table[:, 1:] < 0) | (table[:, 1:] > model.CODES - 1)):
        raise MeasurementError(f"{path}: cycles out of order or a code out of range")
    return table[:, 0], table[:, 1], table[:, 2]


def read_residuals(path):
    """(injected, residual) in mV, I then Q, from the trim bench's table of cases."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: table of residuals missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != RESIDUALS_COLUMNS:
        raise MeasurementError(f"{path}: columns are not {' '.join(RESIDUALS_COLUMNS)}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: garbled line") from None
    if table.ndim != 2 or table.shape[1] != len(RESIDUALS_COLUMNS) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: rows of {len(RESIDUALS_COLUMNS)} finite numbers needed")
    return table[:, 0:2], table[:, 5:7]


def enob_curve(parameters, amplitudes=AMPLITUDES):
    return np.array([model.enob(parameters, amplitude) for amplitude in amplitudes])


def plot(png, title, draw, **legend):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=100)
    draw(axes)
    finish(figure, axes, title, png, **legend)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the model and the logic bench")
    parser.add_argument("kind", choices=["enob", "calibration", "residual"])
    parser.add_argument("png", type=Path)
    parser.add_argument("inputs", nargs="+",
                        help="enob: LABEL=parameters.json; calibration: a trace; residual: LABEL=residuals.txt")
    parser.add_argument("--title", required=True)
    arguments = parser.parse_args()

    if arguments.kind == "enob":
        series = []
        for entry in arguments.inputs:
            label, _, path = entry.partition("=")
            curve = enob_curve(model.read_parameters(path))
            series.append((label, curve))
            print(f"{label}: " + " ".join(f"{a * 1e3:.0f}:{e:.3f}" for a, e in zip(AMPLITUDES, curve)))

        def draw(axes):
            for label, curve in series:
                axes.plot(AMPLITUDES * 1e3, curve, "-o", markersize=3, linewidth=1, label=label)
            axes.axvspan(150, 400, color="0.92", zorder=0)
            axes.axhline(3.5, color="C3", linewidth=0.8, linestyle="--", label="limit 3.5 bit")
            axes.set_xlabel("tone amplitude, differential peak (mV)")
            axes.set_ylabel("phase ENOB (bit)")
            axes.set_ylim(3.0, 4.1)

        plot(arguments.png, arguments.title, draw, fontsize=7, loc="lower right")
    elif arguments.kind == "residual":
        series = []
        for entry in arguments.inputs:
            label, _, path = entry.partition("=")
            injected, left = read_residuals(path)
            series.append((label, injected, left))
            print(f"{label}: {len(left)} cases, worst {np.max(np.abs(left)):.3f} mV")

        def draw(axes):
            for number, (label, injected, left) in enumerate(series):
                axes.plot(injected[:, 0], left[:, 0], "o", color=f"C{number}", markersize=3, alpha=0.5, label=f"{label} I")
                axes.plot(injected[:, 1], left[:, 1], "x", color=f"C{number}", markersize=3, alpha=0.5, label=f"{label} Q")
            for limit in (-2, 2):
                axes.axhline(limit, color="C3", linewidth=0.8, linestyle="--")
            axes.set_xlabel("injected offset (mV)")
            axes.set_ylabel("residual after trim (mV)")
            axes.set_ylim(-2.5, 2.5)

        plot(arguments.png, arguments.title, draw, fontsize=7, ncol=3, loc="lower center")
    else:
        cycles, code_i, code_q = read_trace(arguments.inputs[0])
        time_ms = cycles / CLOCK_HZ * 1e3
        print(f"cal_done at {time_ms[-1]:.4f} ms, codes I {code_i[-1]} Q {code_q[-1]}")

        def draw(axes):
            axes.step(time_ms, code_i, where="post", label="trim_i")
            axes.step(time_ms, code_q, where="post", label="trim_q", linestyle="--")
            axes.set_xlabel("time after reset (ms)")
            axes.set_ylabel("code")
            axes.set_ylim(-1, 32)
            axes.set_yticks(range(0, 32, 4))

        plot(arguments.png, arguments.title, draw, fontsize=8)


if __name__ == "__main__":
    command(main, "curves")
