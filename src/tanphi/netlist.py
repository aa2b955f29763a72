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
