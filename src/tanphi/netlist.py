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


def idle_device(line):
    """True for a kit MOSFET whose four terminals are all on one net, as the array's ring dummies are: no
    current flows in it and each of its capacitances joins that net to itself, so it leaves every node equation
    as it is and only costs its model evaluation at every time point."""
    words = line.split()
    return (len(words) >= 6 and words[0][0] in "xX" and "fet" in words[5].lower()
            and len({net.lower() for net in words[1:5]}) == 1)


# ngspice draws mismatch in netlist order, so an idle device left out would hand every later device other
# draws. An instance of the kit's 1.8 V NMOS takes four draws of ngspice's generator, as four agauss calls do
# (a three-transistor deck at tt with seed 1 gave the third device the same threshold only with four), so its
# stand-in makes four and holds one resistor across its own net, which costs next to nothing. The converter
# session checks the reloaded circuit against the extracted one, so a wrong count stops the run.
STAND_IN_MODELS = {"sky130_fd_pr__nfet_01v8"}
IDLE_STAND_IN = [
    "* Stands for an idle sky130_fd_pr__nfet_01v8: its four mismatch draws, and no transistor",
    ".subckt tanphi_idle d g s b",
    ".param d1 = {agauss(0, 1.0, 1)} d2 = {agauss(0, 1.0, 1)} d3 = {agauss(0, 1.0, 1)} d4 = {agauss(0, 1.0, 1)}",
    "ridle d b {1e9 + 0 * (d1 + d2 + d3 + d4)}",
    ".ends tanphi_idle",
]


def without_idle_devices(source, target):
    """The netlist at source written to target with each idle device (idle_device) of the models that have a
    stand-in replaced by tanphi_idle on the same nets. Returns their count."""
    if not source.is_file():
        raise MeasurementError(f"netlist {source} missing")
    written, replaced = [], 0
    for line in logical_lines(source.read_text()):
        words = line.split()
        if idle_device(line) and words[5].lower() in STAND_IN_MODELS:
            line = " ".join(words[:5] + ["tanphi_idle"])
            replaced += 1
        written.append(line)
    target.write_text("\n".join([f"* written by tanphi.netlist.without_idle_devices from {source}:",
                                 f"* {replaced} idle MOSFETs with all four terminals on one net stand in as tanphi_idle",
                                 *IDLE_STAND_IN, *written, ""]))
    return replaced
