from .phase import MeasurementError


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subcircuit(lines, name):
    """The lines of subcircuit name, from its .subckt line to its .ends line."""
    start = None
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = k
        elif start is not None and words and words[0].lower() == ".ends":
            return lines[start:k + 1]
    raise MeasurementError(f"no subcircuit {name} in the netlist")


def read_subcircuit(path, name):
    """subcircuit() of the netlist file at path."""
    if not path.is_file():
        raise MeasurementError(f"netlist {path} missing")
    return subcircuit(logical_lines(path.read_text()), name)


def idle_device(line):
    """True for a kit MOSFET whose four terminals are all on one net, as the array's ring dummies are: no
    current flows in it and each of its capacitances joins that net to itself, so it leaves every node equation
    as it is and only costs its model evaluation at every time point."""
    words = line.split()
    return (len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5].lower()
            and len({net.lower() for net in words[1:5]}) == 1)


def without_idle_devices(source, target):
    """The netlist at source written to target without its idle devices (idle_device). Returns their count."""
    if not source.is_file():
        raise MeasurementError(f"netlist {source} missing")
    lines = logical_lines(source.read_text())
    kept = [line for line in lines if not idle_device(line)]
    dropped = len(lines) - len(kept)
    target.write_text("\n".join([f"* written by tanphi.netlist.without_idle_devices from {source}:",
                                 f"* {dropped} MOSFETs with all four terminals on one net left out", *kept, ""]))
    return dropped
