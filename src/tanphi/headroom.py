import re
import sys
from pathlib import Path

from . import netlist
from .comp import deck, environment, figures, simulate
from .ngspice import SimulationError
from .phase import MeasurementError

PROBE = "xprobe"
# Nets of the probe comparator's pins in the deck
PINS = {"inp": "probe_p", "inn": "probe_n", "clk": "probe_clk", "vss": "0"}
FIGURES = ("margin_min_mv", "margin_pair_overdrive_mv", "margin_pair_saturation_mv", "margin_comparator_tail_mv")


def node(net):
    """The deck's name of a net of the probe comparator."""
    return f"v({PINS[net]})" if net in PINS else f"v({PROBE}.{net})"


def least(terms):
    """An ngspice expression for the least of terms."""
    if len(terms) == 1:
        return terms[0]
    half = len(terms) // 2
    return f"min({least(terms[:half])}, {least(terms[half:])})"


def probe_devices(lines):
    """The template's fills from the comparator's subcircuit lines: the saves of the input pair's and the tail's
    fingers, and the pair's least overdrive and saturation margin and the tail's least overdrive as expressions."""
    saves, overdrive, saturation, switch = [], [], [], []
    for gate, drain in (("inp", "midn"), ("inn", "midp")):
        for device, model in netlist.fingers(lines, gate, (drain, "tail")):
            path = f"@m.{PROBE}.{device}.m{model}"
            saves += [f"{path}[vth]", f"{path}[vdsat]"]
            overdrive.append(f"{node(gate)} - {node('tail')} - {path}[vth]")
            saturation.append(f"{node(drain)} - {node('tail')} - {path}[vdsat]")
    for device, model in netlist.fingers(lines, "clk", ("tail", "vss")):
        path = f"@m.{PROBE}.{device}.m{model}"
        saves.append(f"{path}[vth]")
        switch.append(f"{node('clk')} - {path}[vth]")
    return {"probe_saves": "save " + " ".join(saves), "pair_overdrive": least(overdrive),
            "pair_saturation": least(saturation), "tail_switch": least(switch)}


MARKER = re.compile(r"@(\w+)@")


def fill(template, values):
    """template with each @name@ replaced by values[name]; a marker with no value fails."""
    def value(match):
        if match[1] not in values:
            raise MeasurementError(f"headroom deck: no value for @{match[1]}@")
        return values[match[1]]
    return MARKER.sub(value, template)


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, cells = environment("SIGNOFF_HEADER"), Path(environment("SIGNOFF_NETLIST"))
    root = Path.cwd()
    comparator = netlist.read_subcircuit(cells, "tanphi_comp")
    title, *lines = fill((root / "benches/headroom.sp").read_text(), probe_devices(comparator)).splitlines()
    includes = [header, cells, root / "spice/tanphi_core.spice", root / "benches/converter.sp"]
    body = "\n".join(line for line in lines if not line.lower().startswith(".include"))
    found = figures(simulate(folder, "headroom.sp", deck(title, includes, {}, body)))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"the headroom run printed no {', '.join(missing)}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError) as error:
        print(f"headroom failed: {error}", file=sys.stderr)
        sys.exit(1)
