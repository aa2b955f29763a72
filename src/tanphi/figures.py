import argparse
import re
from pathlib import Path

import numpy as np

from . import phase
from .bench import command
from .plot import finish


def read_summary(path):
    """The boundary errors (deg) that a conv session wrote into its summary."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    rows = re.findall(r"(?m)^\s+(\d+)\s+([-\d.]+)\s+([-\d.]+)\s*$", text.split("boundary  found_deg  error_deg")[-1])
    if "boundary  found_deg" not in text or len(rows) != phase.SECTORS:
        raise phase.MeasurementError(f"{path}: no table of {phase.SECTORS} boundaries")
    return np.array([float(error) for _, _, error in rows])


def main():
    parser = argparse.ArgumentParser(description="Boundary errors of conv sessions; a label CORNER is nominal, CORNER SAMPLE a sample")
    parser.add_argument("png", type=Path)
    parser.add_argument("summaries", nargs="+", help="LABEL=PATH of a conv summary.txt")
    parser.add_argument("--title", default="Boundary error at 150 mV, common rotation removed")
    arguments = parser.parse_args()

    series = []
    for entry in arguments.summaries:
        label, _, path = entry.partition("=")
        series.append((label, read_summary(path)))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=100)
    colours = {}
    x = np.arange(phase.SECTORS)
    for label, errors in series:
        corner, _, sample = label.partition(" ")
        colour = colours.setdefault(corner, f"C{len(colours)}")
        if sample:
            axes.plot(x, errors, ".", color=colour, markersize=3, alpha=0.6)
        else:
            axes.plot(x, errors, "-o", color=colour, markersize=3, linewidth=1, label=f"{corner} nominal")
        print(f"{label}: worst {np.max(np.abs(errors)):.3f} deg")
    axes.plot([], [], ".", color="0.4", label="mismatch samples")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("boundary (k x 22.5 deg)")
    axes.set_ylabel("error (deg)")
    axes.set_xticks(range(0, phase.SECTORS, 2))
    finish(figure, axes, arguments.title, arguments.png, fontsize=7, ncol=3)


if __name__ == "__main__":
    command(main, "figures")
