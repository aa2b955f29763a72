#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from tanphi.loop import loop_gain, margins  # noqa: E402
from tanphi.netlist import logical_lines, subcircuit  # noqa: E402
from tanphi.phase import MeasurementError  # noqa: E402

CELL = "tanphi_ref"
PROBE_CELL = "tanphi_ref_probe"
BREAK = "vgp"          # OTA output into the mirror gates
DRIVER = "vo"          # the OTA and start-up side of the break
FET = re.compile(r"fet", re.I)

# The bias that feeds the reference and the DACs that load it. A netlist that holds the reference alone (its
# extraction) takes them from the schematics that make netlist writes.
NEIGHBOURS = ("tanphi_bias", "tanphi_dac")
SCHEMATICS = Path(__file__).resolve().parent.parent / "build" / "xschem"


def fail(message):
    print(f"ref_loop: {message}", file=sys.stderr)
    sys.exit(1)


def probe_copy(body):
    """The cell with every drain or source on the break moved to the driver side; gates stay on the break."""
    header, devices, footer = body[0], body[1:-1], body[-1]
    words = header.split()
    copy = [" ".join([words[0], PROBE_CELL] + words[2:] + [DRIVER, BREAK])]
    moved = 0
    for line in devices:
        words = line.split()
        if len(words) > 5 and FET.search(words[5]):
            for position in (1, 3):
                if words[position].lower() == BREAK:
                    words[position] = DRIVER
                    moved += 1
            copy.append(" ".join(words))
        elif words and words[0][0] in "cC":
            # Wiring capacitors of an extraction stay on the gate side. Double injection measures the loop
            # gain exactly wherever the break node's loads sit, so none of them needs to move.
            copy.append(line)
        else:
            if BREAK in [word.lower() for word in words[1:4]]:
                fail(f"{words[0]} touches {BREAK} and is neither a transistor nor a capacitor")
            copy.append(line)
    if moved == 0:
        fail(f"no transistor drives {BREAK}")
    return copy + [footer]


def neighbour_netlists(lines):
    """Schematic netlists of the neighbours that the netlist's lines do not hold."""
    paths = []
    for cell in NEIGHBOURS:
        try:
            subcircuit(lines, cell)
        except MeasurementError:
            path = SCHEMATICS / f"{cell}.spice"
            if not path.is_file():
                fail(f"{cell} is not in the netlist and {path} is missing: run make netlist")
            paths.append(path)
    return paths


def deck(header, netlist, neighbours=()):
    includes = "".join(f".include {path}\n" for path in neighbours)
    return f"""tanphi_ref loop gain by double injection at the OTA output
.include {header}
.include {netlist}
{includes}.include probe_cell.spice

vdd vdd 0 {{vdd}}
xbias vdd 0 ibn_i ibn_q ibp_i ibp_q ibr tanphi_bias
xref vdd 0 ibr iref_i iref_q {DRIVER} {BREAK} {PROBE_CELL}
vloop {BREAK} {DRIVER} dc 0 ac 1
iloop 0 {BREAK} dc 0 ac 0

* LOADS
* The bias legs into diodes as in the transconductors, the reference outputs into the DAC masters
xdn_i ibn_i ibn_i 0 0 sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 m=1
xdn_q ibn_q ibn_q 0 0 sky130_fd_pr__nfet_01v8 W=80 L=4 nf=8 m=1
xdp_i ibp_i ibp_i vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 m=1
xdp_q ibp_q ibp_q vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 m=1
xdac_i vdd 0 0 0 0 0 0 gp gn iref_i tanphi_dac
xdac_q vdd 0 0 0 0 0 0 gp gn iref_q tanphi_dac
vgp gp 0 0.7
vgn gn 0 0.7

.nodeset v(xbias.ng)=0.55 v(xbias.pg)={{vdd-0.7}} v(xref.a)=0.68 v(xref.b)=0.68 v({BREAK})={{vdd-0.9}}

.control
set num_threads=1
op
wrdata op.txt v(xref.b) v(xref.e2) v(xref.st)
ac dec 40 1 1e9
wrdata voltage.txt v({DRIVER}) v({BREAK})
alter vloop acmag = 0
alter iloop acmag = 1
ac dec 40 1 1e9
wrdata current.txt i(vloop)
.endc
.end
"""


def simulate(folder, name):
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / name.replace(".sp", ".log")).write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*simulation\(s\) aborted|.*Timestep too small", line)]
    if run.returncode != 0 or errors:
        fail(f"ngspice failed on {name}: " + (errors[0] if errors else f"exit {run.returncode}"))


def read_complex(path, columns):
    """wrdata writes each vector as frequency, real, imaginary."""
    if not path.exists() or path.stat().st_size == 0:
        fail(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or data.shape[0] < 3:
        fail(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def main():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    if not netlist.is_file():
        fail(f"netlist {netlist} missing")
    lines = logical_lines(netlist.read_text())
    try:
        probe_cell = probe_copy(subcircuit(lines, CELL))
    except MeasurementError as error:
        fail(str(error))
    (folder / "probe_cell.spice").write_text("\n".join(probe_cell) + "\n")
    (folder / "loop.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, neighbour_netlists(lines)))
    for stale in ("op.txt", "voltage.txt", "current.txt"):
        (folder / stale).unlink(missing_ok=True)
    simulate(folder, "loop.sp")

    # The reference must sit at its own operating point: V_T ln 8 across R0 and the start-up off.
    point = np.loadtxt(folder / "op.txt", ndmin=2)
    if point.shape[1] < 6:
        fail("op.txt is short")
    b, e2, st = point[0, [1, 3, 5]]
    if b - e2 < 0.03 or st > 0.2:
        fail(f"reference not at its operating point: {1e3 * (b - e2):.1f} mV across R0, start-up node {st:.3f} V")

    frequency, (driver, load) = read_complex(folder / "voltage.txt", 2)
    other, (probe,) = read_complex(folder / "current.txt", 1)
    if not np.allclose(frequency, other):
        fail("the two injection runs have different frequencies")
    try:
        gain_db, unity_hz, phase_margin, gain_margin = margins(frequency, loop_gain(driver, load, probe))
    except MeasurementError as error:
        fail(str(error))

    print(f"ref_loop_gain_db = {gain_db:.3f}")
    print(f"ref_unity_hz = {unity_hz:.4g}")
    print(f"ref_phase_margin_deg = {phase_margin:.3f}")
    print(f"ref_gain_margin_db = {min(gain_margin, 999.0):.3f}")


if __name__ == "__main__":
    main()
