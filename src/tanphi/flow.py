import math
import re
import subprocess
import sys
from pathlib import Path

from .bench import environment

CORNERS = ("slow", "fast")
SECTIONS = {
    "slow": ("setup_slack_ns", "hold_slack_ns"),
    "fast": ("setup_slack_ns", "hold_slack_ns"),
    "route": ("violations",),
    "run": ("flow_s", "total_s"),
}
# OpenSTA reports a slack of 1e30 when no path is constrained
LARGEST_SLACK_NS = 1e6
LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


# ---- REPORT READER --------------------------------------------------------------------------------------

def read_report(text):
    """{section: {name: value}} from the flow script's report; anything missing, extra or garbled raises."""
    found, section = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = re.fullmatch(r"\[(\w+)\]", line)
        if heading:
            section = heading.group(1)
            if section not in SECTIONS:
                raise ReportError(f"line {number}: unknown section [{section}]")
            if section in found:
                raise ReportError(f"line {number}: section [{section}] appears twice")
            found[section] = {}
            continue
        figure = LINE.match(line)
        if section is None or not figure:
            raise ReportError(f"line {number}: cannot read {line!r}")
        name, value = figure.groups()
        if name not in SECTIONS[section] or name in found[section]:
            raise ReportError(f"line {number}: unexpected {name} in [{section}]")
        found[section][name] = float(value)

    for section, names in SECTIONS.items():
        for name in names:
            if name not in found.get(section, {}):
                raise ReportError(f"{name} missing from [{section}]")
    for corner in CORNERS:
        for name, value in found[corner].items():
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise ReportError(f"{name} at {corner} is {value}: no constrained path")
    violations = found["route"]["violations"]
    if violations < 0 or violations != int(violations):
        raise ReportError(f"violation count {violations} is not a count")
    return found


def figures(report):
    """The bench's figures: route violations and each slack at the worse of the two corners."""
    result = {"route_violations": int(report["route"]["violations"])}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        result[name] = min(report[corner][name] for corner in CORNERS)
        for corner in CORNERS:
            result[name.replace("_ns", f"_{corner}_ns")] = report[corner][name]
    result["flow_minutes"] = report["run"]["total_s"] / 60.0
    return result


# ---- BENCH ----------------------------------------------------------------------------------------------

def main():
    work = Path(environment("SIGNOFF_DIR")) / "flow"
    log = work.parent / "flow_script.log"
    with open(log, "w") as stream:
        done = subprocess.run(["flow/run.sh", str(work)], stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode:
        print(log.read_text()[-3000:], file=sys.stderr)
        raise SystemExit(f"flow: flow/run.sh exited with {done.returncode}, see {log}")

    path = work / "flow_report.txt"
    if not path.is_file():
        raise SystemExit(f"flow: no report at {path}")
    try:
        result = figures(read_report(path.read_text()))
    except ReportError as error:
        raise SystemExit(f"flow: {path}: {error}")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
