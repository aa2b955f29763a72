import re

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


def transistors(lines):
    """(instance, [drain, gate, source, body], model) of each kit MOSFET in the lines of a subcircuit, names in
    lower case, as ngspice knows them."""
    found = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5].lower():
            found.append((words[0].lower(), [net.lower() for net in words[1:5]], words[5].lower()))
    return found


def fingers(lines, gate, ends):
    """(instance, model) of every transistor of a subcircuit with its gate on gate and its drain and source on the
    two nets of ends, in either order: an extraction splits a device into its fingers, renumbers them and does
    not know which diffusion is the drain."""
    wanted = sorted(net.lower() for net in ends)
    found = [(name, model) for name, (drain, grid, source, _), model in transistors(lines)
             if grid == gate.lower() and sorted((drain, source)) == wanted]
    if not found:
        raise MeasurementError(f"no transistor with its gate on {gate} between {ends[0]} and {ends[1]}")
    return found


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
# Junction geometry, which the extraction gives each finger on its own and which a merged instance sums
AREAS = {"ad": "as", "pd": "ps"}  # drain side and its source side


def number(text):
    """A SPICE number with its scale suffix, or None for anything else (an expression, a name)."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def plain_transistor(line):
    """(instance, nets, model, {parameter: number}) of a kit transistor line whose parameters are all plain
    numbers, as an extraction writes them, or None. A MOSFET has four nets (drain, gate, source, body), a
    bipolar three (collector, base, emitter)."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    count = next((count for kind, count in (("fet", 4), ("pnp", 3), ("npn", 3))
                  if len(words) > count + 1 and kind in words[count + 1].lower()), None)
    if count is None:
        return None
    parameters = {}
    for word in words[count + 2:]:
        key, equals, value = word.partition("=")
        if not equals or number(value) is None:
            return None
        parameters[key.lower()] = number(value)
    return words[0], words[1:count + 1], words[count + 1], parameters


def merged_parallel(lines):
    """The lines of a netlist with every set of transistors that sit exactly in parallel written as one instance.

    MOSFETs are parallel when they have one model, the same gate, body, size and other parameters, and the
    same two nets at drain and source in either order; bipolars when they have one model and the same three
    nets. The instance keeps the first one's name and orientation and carries mult and m equal to the units it
    stands for, so its mismatch is one unit's over the square root of their count, as the kit scales it, and
    its junctions are the sum of theirs. Returns the lines and the number of transistors that were merged away.
    """
    written, groups, merged = [], {}, 0
    for line in lines:
        device = plain_transistor(line)
        if device is None:
            written.append(line)
            continue
        name, nets, model, parameters = device
        if len(nets) == 4:
            drain, gate, source, body = (net.lower() for net in nets)
            connection = (gate, body, frozenset((drain, source)))
        else:
            connection = tuple(net.lower() for net in nets)
        key = (model.lower(), connection,
               tuple(sorted((k, v) for k, v in parameters.items() if k not in ("ad", "as", "pd", "ps", "mult", "m"))))
        if key in groups:
            groups[key]["members"].append(device)
            merged += 1
            continue
        groups[key] = {"members": [device], "position": len(written)}
        written.append(line)
    for group in groups.values():
        members = group["members"]
        name, nets, model, parameters = members[0]
        if len(members) == 1:
            continue
        units = sum(member[3].get("mult", member[3].get("m", 1.0)) for member in members)
        sums = {}
        for _, others, _, values in members:
            same = others[0].lower() == nets[0].lower()
            for drain_key, source_key in AREAS.items():
                near, far = (drain_key, source_key) if same else (source_key, drain_key)
                sums[drain_key] = sums.get(drain_key, 0.0) + values.get(near, 0.0)
                sums[source_key] = sums.get(source_key, 0.0) + values.get(far, 0.0)
        fixed = {k: v for k, v in parameters.items() if k not in ("ad", "as", "pd", "ps", "mult", "m")}
        areas = [f"{k}={sums[k] / units:.12g}" for k in ("ad", "pd", "as", "ps")] if len(nets) == 4 else []
        written[group["position"]] = " ".join(
            [name, *nets, model] + areas
            + [f"{k}={v:.12g}" for k, v in fixed.items()] + [f"mult={units:g}", f"m={units:g}"])
    return written, merged


def write_merged(source, target):
    """merged_parallel() of the netlist at source, written to target with a note of what was merged. Returns the
    number of transistors merged away."""
    if not source.is_file():
        raise MeasurementError(f"netlist {source} missing")
    lines, merged = merged_parallel(logical_lines(source.read_text()))
    target.write_text("\n".join([f"* written by tanphi.netlist.write_merged from {source}:",
                                 f"* {merged} transistors merged into others that sit exactly in parallel", *lines, ""]))
    return merged
