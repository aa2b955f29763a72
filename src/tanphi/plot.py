import argparse
from pathlib import Path

import numpy as np

from . import phase
from .bench import command


def main():
    parser = argparse.ArgumentParser(description="Codes of a tone record against input phase")
    parser.add_argument("record", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="Tanphi codes on a tone")
    parser.add_argument("--label", default="schematic")
    arguments = parser.parse_args()

    samples = phase.sample(phase.read_record(arguments.record))
    rotation, _ = phase.remove_rotation(phase.boundaries(samples.phase, samples.projections))
    sectors = [phase.decode(int(word)) for word in samples.words]
    shifted = (samples.phase - rotation) % 360.0

    # Codes
    print("cycle  phase_deg  word      code")
    for cycle, (degrees, word, sector) in enumerate(zip(samples.phase, samples.words, sectors)):
        print(f"{cycle:5d}  {degrees:9.3f}  {int(word):08b}  {sector if sector is not None else '-'}")
    print(f"rotation_deg = {rotation:.3f}")
    print(f"code_faults = {phase.code_faults(samples.words, samples.phase, rotation)}")

    # Plot
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=100)
    staircase = np.linspace(0, 360, 3601)
    axes.plot(staircase, phase.sector_of_phase(staircase), color="0.7", linewidth=1, label="ideal")
    axes.plot(shifted, [np.nan if s is None else s for s in sectors], ".", markersize=3, label=arguments.label)
    axes.set_xlabel(f"input phase less {rotation:.1f} deg common rotation (deg)")
    axes.set_ylabel("code")
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 45))
    axes.set_yticks(range(0, 16, 3))
    finish(figure, axes, arguments.title, arguments.png, loc="upper left", fontsize=8)


def finish(figure, axes, title, png, **legend):
    """Title, legend and layout, then the PNG."""
    axes.set_title(title, fontsize=9)
    axes.legend(**legend)
    figure.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)


if __name__ == "__main__":
    command(main, "plot")
