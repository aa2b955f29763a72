import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import netlist, phase, search
from .ngspice import Session, SimulationError

CLOCK_HZ = 8e6
PERIOD = 1 / CLOCK_HZ
FIRST_EDGE = 10e-9
TONE_CYCLES = 31  # of RECORD_CYCLES: no simple fraction of the clock, so 256 distinct phases
RECORD_CYCLES = 256
SETTLE_CYCLES = 16
TONE_HZ = CLOCK_HZ * TONE_CYCLES / RECORD_CYCLES
TONE_START_DEG = 3.7
BOUNDARY_AMPLITUDE = 0.15  # the boundary rows are at 150 mV alone
TRIP_WINDOW_DEG = 12.0
TRIP_STEPS = 9  # 24 deg / 2^9 leaves 0.05 deg
# Flips of the nominal part and of every mismatch sample so far lie within 2.5 deg of their boundaries, so the
# search starts in +-3 deg on the same grid and widens only where that window holds no flip.
TRIP_WINDOWS = ((3.0, 7), (TRIP_WINDOW_DEG, TRIP_STEPS))

# A static run starts at its exact operating point, so its clock edge comes early, and the word is read 8 ns
# after it: a decision on 0.1 mV takes under 3 ns at ss_cold.
STATIC_EDGE = 1e-9
STATIC_READ = 8e-9
STATIC_STEP = 1e-9
# A decision on a millivolt needs the regeneration integrated finely: with ngspice's default trtol of 7 the
# comparators decided 1.5 mV inputs the wrong way, and trtol 3 moved the DAC bench's flips by a step of its
# search at 85 C. The tone keeps the default, because its figures come from the projections and its words are
# judged only to a sector.
STATIC_OPTIONS = "trtol=1"
# From latches held at a rail a single decision needs no step under 1 ns where nothing moves; the regeneration
# still takes the steps that trtol 1 asks for. Without it ngspice caps a 9 ns run at 0.18 ns, which the runs from
# metastable latches keep: with the cap their flips moved by a step of the search.
STATIC_STEP_CAP = 1e-9
# The projections that the trim's last window and the trip points read come from the second decision of a run,
# as the tone's come a period after the decision before.
SETTLED_DECISIONS = 2
TONE_OPTIONS = "trtol=7"
# With any XSPICE device in the circuit (the logic's bridges and d_cosim) ngspice drops trtol to 1 for the whole
# circuit, which doubled the tone's CPU. The variable xtrtol keeps the tone's own value.
TONE_XTRTOL = "set xtrtol=7"
TONE_STEP = 2.5e-9
# The tone's quiet stretches between clock edges need no finer step than 7.5 ns: with 2.5 ns half the time
# points were there. From 5 to 7.5 ns the tt session's tone took 5.5% less CPU, its boundaries moved by
# 0.0001 deg and its power by 0.05 uW. The static runs of two decisions keep 5 ns, so trip points stay put.
TONE_STEP_CAP = 7.5e-9
CYCLE_STEP_CAP = 5e-9

# The deck of a session's first operating point, with no nodesets
START_DECK = "converter_start.sp"

PROJECTIONS = [(f"xcore.p{k}p", f"xcore.p{k}n") for k in range(phase.COMPARATORS)]
GATE_LINES = [("xcore.gip", "xcore.gin"), ("xcore.gqp", "xcore.gqn")]  # I, Q
OUTPUTS = [f"d{k}" for k in range(phase.COMPARATORS)]
CLOCK = "xcore.clk_comp"
SUPPLY_CURRENT = "vsupply#branch"
CODE_NODES = [f"code{k}" for k in range(4)]


def command(main, name):
    """Run a bench's main(); a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (SimulationError, phase.MeasurementError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"{name} is not set: run this bench through signoff, or set it by hand")
    return value


def write_deck(path, title, includes, lines):
    """A deck for this corner: a title line, the kit's header, the given includes and lines, then .end."""
    path.write_text("\n".join([
        f"* {title}, {os.environ.get('SIGNOFF_CORNER', 'no corner')}",
        f".include {environment('SIGNOFF_HEADER')}",
        *[f".include {name}" for name in includes],
        *lines, ".end", ""]))
    return path


@dataclass
class Static:
    """A decision from a static input: the word and the projections at the clock edge."""

    word: int
    projections: np.ndarray

    def bit(self, k):
        return (self.word >> k) & 1


@dataclass
class Trim:
    codes: list
    searched: list
    residuals_mv: list = field(default_factory=lambda: [math.nan, math.nan])


class Converter:
    """The converter testbench in one ngspice session.

    Every analysis re-uses the loaded circuit, so a mismatch sample keeps its draw through the whole session.
    """

    def __init__(self, folder, root, amplitude):
        self.folder = Path(folder)
        self.root = Path(root)
        self.amplitude = amplitude
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.codes = [0, 0]
        self.first_edge = FIRST_EDGE
        self.fallbacks = 0
        self.trip_disagreements = 0
        self.with_logic = False
        self.codes_read = None
        self.cpu = {}
        self.runs = {}
        # An extraction keeps every drawn unit and finger. Those that sit exactly in parallel are simulated as one
        # instance with mult and m equal to their count, which the kit's mismatch scales as it scales a schematic
        # device of that multiplicity, and every load of the session takes that netlist.
        self.extracted = Path(environment("SIGNOFF_NETLIST"))
        self.netlist = self.folder / "cells_simulated.spice"
        self.merged_devices = netlist.write_merged(self.extracted, self.netlist)
        self.session = Session(self.folder / "ngspice.log")
        self.session.source(self._deck(START_DECK, []))
        self.check_alive(self.reseed())

    # Nodes that a bench reads beside the projections and outputs, and where the nodesets put the SR latches:
    # "high" holds every latch with q high, "nearer" at the rail nearer to where the operating point left it,
    # and "op" where the session's first operating point, with no nodesets, left it: as its gmin stepping ends,
    # some latches metastable (q and qb at 0.84 V) and the others at a rail (three and five of eight at tt).
    #
    # The trim search and the trip points read one decision from latches held high. From the metastable state
    # a decision read about 0.7 mV low at tt. In the nominal sessions the flips held high equal those of a
    # decision that follows an earlier one on the same input (trip points within 12 uV at every corner), as
    # that earlier decision, made from the metastable state, leaves the latch high near every flip. In the
    # mismatch sessions they moved by one or two steps of the bisection (0.17 to 0.37 mV in 17 of 18, CI runs
    # of 663c04c and 54074ae), which points to decisions that depend on the latch's earlier state once the comparator
    # carries mismatch; that dependence was not measured apart. The tone meets the latch in both states.
    extra_saves = ()
    latches = "high"

    def reseed(self, logic=None, latches=None):
        """Find the operating point at the present codes with no input, and load the circuit again with every node
        voltage of it as a .nodeset.

        ngspice starts every operating point from the nodesets, and from nodesets of other trim codes its Newton
        iteration fails and falls back to gmin stepping, which costs about 10 s. The seed in the header keeps the
        mismatch draw the same when the circuit is loaded again.

        With logic, the path of a compiled image of tanphi_digital, the circuit comes back with the logic in Icarus
        beside it, for the tone alone (see load_logic). latches overrides the bench's own rule for the SR latches.
        """
        latches = latches or self.latches
        if latches not in ("high", "nearer", "op"):
            raise ValueError(f"unknown latch state {latches!r}")
        self.session.command("save all")
        self.static_input(0.0, 0.0)
        self.session.run("op")
        start = {name: self.session.vector(name)[0] for name in self.session.names() if "#" not in name}
        self.session.command("destroy all")
        self.session.command("remcirc")
        latch_nodes = OUTPUTS + [f"xcore.db{k}" for k in range(phase.COMPARATORS)]
        if not hasattr(self, "metastable"):
            self.metastable = {name: start[name] for name in latch_nodes}
        for k, name in enumerate(OUTPUTS):
            if latches == "op":
                start[name], start[f"xcore.db{k}"] = self.metastable[name], self.metastable[f"xcore.db{k}"]
            else:
                high = latches == "high" or start[name] >= start[f"xcore.db{k}"]
                start[name], start[f"xcore.db{k}"] = (self.vdd, 0.0) if high else (0.0, self.vdd)
        self.held = latches != "op"
        saved = [name for pair in PROJECTIONS + GATE_LINES for name in pair] + OUTPUTS
        saved += [CLOCK, "src_ip", "src_in", "src_qp", "src_qn"]
        saved += list(self.extra_saves) + (list(CODE_NODES) if logic else [])
        # KLU refuses a nodeset on a node that only voltage sources touch, which the bench's source nodes are.
        driven = {"vdd", "vdd_dc", "cm", "src_ip", "src_in", "src_qp", "src_qn", "clk_src"}
        nodesets = [".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in start.items()
                                           if name not in driven and not name.startswith("trim_"))]
        self.nodesets = nodesets
        codes = [f"alter vt{path}{bit} dc = {self.vdd if code >> bit & 1 else 0}"
                 for path, code in zip("iq", self.codes) for bit in range(search.CODE_BITS)]
        self.session.source(self._deck("converter.sp", [
            ".save " + " ".join(f"v({name})" for name in saved) + " i(vsupply)", ".option noinit klu gminsteps=10", *nodesets,
            *(self.logic_lines(logic) if logic else [])]))
        for line in codes:
            self.session.command(line)
        self.first_edge = FIRST_EDGE
        if logic:
            return start

        # The same operating point again, from the nodesets: a changed mismatch draw would show here
        self.static_input(0.0, 0.0)
        self.session.run("op")
        again = {name: self.session.vector(name)[0] for pair in PROJECTIONS for name in pair}
        self.session.command("destroy all")
        # A new draw moves a node by millivolts; two converged operating points differ by microvolts.
        moved = max(abs(again[name] - start[name]) for name in again)
        if moved > 1e-4:
            raise SimulationError(f"the circuit loaded again moved a projection node by {moved * 1e3:.3f} mV")
        return start

    def logic_lines(self, image):
        """tanphi_digital in Icarus on the comparators' outputs and the clock pin, its code brought back as voltages.

        Reset is held for the first clock cycle, so no unknown state reaches the code register.
        """
        half = self.vdd / 2
        return [
            f"vreset reset 0 pwl(0 0 {FIRST_EDGE + PERIOD:.6g} 0 {FIRST_EDGE + PERIOD + 1e-9:.6g} {self.vdd})",
            f".model logic_in adc_bridge(in_low={half:.4g} in_high={half:.4g})",
            f".model logic_out dac_bridge(out_low=0 out_high={self.vdd:.4g} out_undef={half:.4g} t_rise=1n t_fall=1n)",
            f'.model logic_image d_cosim simulation="ivlng" sim_args=["{image}"]',
            "alogic_in [clk reset d7 d6 d5 d4 d3 d2 d1 d0] [l_clk l_reset l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0] logic_in",
            "alogic [l_clk l_reset l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0] [l_c3 l_c2 l_c1 l_c0 l_i4 l_i3 l_i2 l_i1 l_i0"
            " l_q4 l_q3 l_q2 l_q1 l_q0 l_done] logic_image",
            "alogic_out [l_c3 l_c2 l_c1 l_c0] [code3 code2 code1 code0] logic_out"]

    def load_logic(self, image):
        """Load the circuit once more with the logic beside it, for the tone.

        d_cosim starts Icarus each time an analysis sets the circuit up, and a second start in one process is
        undefined, so the tone must be the one analysis after this. The check that the mismatch draw is kept is
        left out for the same reason; every earlier load in the session made it.
        """
        self.reseed(logic=image)
        self.with_logic = True

    def _deck(self, name, lines):
        return write_deck(self.folder / name, "converter session",
                          [self.netlist, self.root / "spice/tanphi_core.spice", self.root / "benches/converter.sp"], lines)

    def check_alive(self, voltages):
        """A bias left in its zero-current state leaves every projection node at VDD."""
        nodes = [voltages.get(name, math.nan) for pair in PROJECTIONS for name in pair]
        if not all(node < self.vdd - 0.2 for node in nodes):
            raise SimulationError(f"projection nodes at {max(nodes):.3f} V with VDD {self.vdd} V: the bias did not start")

    # ---- STIMULUS -------------------------------------------------------------------------------------

    def _side(self, name, offset, amplitude, degrees):
        # The operating point takes the DC value, not the waveform's value at 0 s, so both are set.
        start = offset + amplitude * math.sin(math.radians(degrees))
        self.session.command(f"alter {name} dc = {start:.9g}")
        self.session.command(f"alter @{name}[sin] = [ {offset:.9g} {amplitude:.9g} {TONE_HZ:.9g} 0 0 {degrees:.9g} ]")

    def static_input(self, i, q):
        for name in ("vi_p", "vi_n"):
            self._side(name, i / 2, 0, 0)
        for name in ("vq_p", "vq_n"):
            self._side(name, q / 2, 0, 0)

    def tone_input(self, amplitude, start_deg):
        for name in ("vi_p", "vi_n"):
            self._side(name, 0, amplitude / 2, start_deg + 90)
        for name in ("vq_p", "vq_n"):
            self._side(name, 0, amplitude / 2, start_deg)

    def set_codes(self, code_i, code_q):
        self.codes = [code_i, code_q]
        for path, code in (("i", code_i), ("q", code_q)):
            for bit in range(search.CODE_BITS):
                self.session.command(f"alter vt{path}{bit} dc = {self.vdd if code >> bit & 1 else 0}")

    def supply(self, points):
        """Ripple on top of the corner's supply, as (time, volts) pairs."""
        pairs = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
        self.session.command(f"alter vripple dc = {points[0][1]:.6g}")
        self.session.command(f"alter @vripple[pwl] = [ {pairs} ]")

    # ---- ANALYSES -------------------------------------------------------------------------------------

    def _transient(self, step, stop, names, cap=None):
        line = f"tran {step:.6g} {stop:.6g}" + (f" 0 {cap:.6g}" if cap else "")
        cpu, text = self.session.run(line)
        self.fallbacks += "transient op" in text.lower()
        return cpu, self.session.vectors(names)

    def clock(self, first_edge):
        if first_edge != self.first_edge:
            self.first_edge = first_edge
            self.session.command(f"alter @vclock[pulse] = [ 0 {self.vdd} {first_edge:.6g} 200p 200p 62.3n 125n ]")

    def static(self, i, q, decisions=1, edge=STATIC_EDGE):
        """The word after a static input, and the projections at the last rising clock edge.

        Unless the nodesets hold them at a rail, the SR latches start where the first operating point left them,
        some metastable (q and qb near 0.84 V at tt), which no decision in operation sees. With decisions > 1 the
        run makes earlier decisions on the same input, a clock period apart; its quiet stretches take a 5 ns
        step cap. edge is the first rising clock edge, later where a run must hold a supply edge before it.
        """
        self.clock(edge)
        self.session.command(f"option {STATIC_OPTIONS}")
        self.static_input(i, q)
        names = ["time", CLOCK] + [name for pair in PROJECTIONS for name in pair] + OUTPUTS
        stop = edge + STATIC_READ + (decisions - 1) * PERIOD
        cap = CYCLE_STEP_CAP if decisions > 1 else STATIC_STEP_CAP if self.held else None
        cpu, values = self._transient(STATIC_STEP, stop, names, cap)
        kind = "static" if decisions == 1 else "cycle"
        self.cpu[kind] = self.cpu.get(kind, 0) + cpu
        self.runs[kind] = self.runs.get(kind, 0) + 1
        self.check_alive({name: values[name][0] for pair in PROJECTIONS for name in pair})
        edge = phase.crossings(values["time"], values[CLOCK], phase.SAMPLE_FRACTION * self.vdd, True)
        if len(edge) != decisions:
            raise SimulationError(f"static run: {len(edge)} rising clock edges, not {decisions}")
        self.clock_edge = phase.crossings(values["time"], values[CLOCK], 0.5 * self.vdd, True)[-1]
        projections = np.array([np.interp(edge[-1], values["time"], values[p] - values[n]) for p, n in PROJECTIONS])
        word = sum(int(values[name][-1] > self.vdd / 2) << k for k, name in enumerate(OUTPUTS))
        return Static(word, projections)

    def static_phase(self, degrees, amplitude=None, decisions=1, edge=STATIC_EDGE):
        amplitude = self.amplitude if amplitude is None else amplitude
        return self.static(amplitude * math.cos(math.radians(degrees)), amplitude * math.sin(math.radians(degrees)),
                           decisions, edge)

    def tone(self, amplitude, start_deg=TONE_START_DEG):
        """16 settling and 256 recorded cycles of a 31/256 tone. Returns the record and the average power in mW."""
        self.clock(FIRST_EDGE)
        self.session.command(f"option {TONE_OPTIONS}")
        self.tone_input(amplitude, start_deg)
        stop = FIRST_EDGE + (SETTLE_CYCLES + RECORD_CYCLES) * PERIOD - 20e-9
        names = ["time", CLOCK, "src_ip", "src_in", "src_qp", "src_qn", SUPPLY_CURRENT] \
            + [name for pair in PROJECTIONS for name in pair] + OUTPUTS
        # The logic's code for the last decision appears a cycle later
        logic = CODE_NODES if self.with_logic else []
        if logic:
            self.session.command(TONE_XTRTOL)
        cpu, values = self._transient(TONE_STEP, stop + (PERIOD if logic else 0), names + logic, TONE_STEP_CAP)
        self.cpu["tone"] = cpu
        t = values["time"]
        begin = FIRST_EDGE + (SETTLE_CYCLES - 0.5) * PERIOD
        if logic:
            self.codes_read = (t, values[CLOCK], np.column_stack([values[name] for name in CODE_NODES]))
        kept = (t >= begin) & (t <= stop)
        record = phase.Record(
            self.vdd, RECORD_CYCLES, t[kept], values[CLOCK][kept],
            (values["src_ip"] - values["src_in"])[kept], (values["src_qp"] - values["src_qn"])[kept],
            np.column_stack([(values[p] - values[n])[kept] for p, n in PROJECTIONS]),
            np.column_stack([values[name][kept] for name in OUTPUTS]))
        end = begin + RECORD_CYCLES * PERIOD
        if t[-1] < end - PERIOD:
            raise SimulationError(f"tone run ended at {t[-1] * 1e6:.3f} us")
        grid = np.linspace(begin, min(end, t[-1]), 20001)
        current = np.interp(grid, t, -values[SUPPLY_CURRENT])
        power_mw = float(np.trapezoid(current, grid) / (grid[-1] - grid[0]) * self.vdd * 1e3)
        return record, power_mw

    # ---- SEARCHES -------------------------------------------------------------------------------------

    def trim(self):
        """Both trim codes by the calibration's rule on d4 and d0, from static runs with no input."""

        def measure(code_i, code_q):
            self.set_codes(code_i, code_q)
            decision = self.static(0.0, 0.0)
            return search.reads_high(decision.bit(4), decision.bit(0))

        codes, searched = search.successive_approximation(measure)
        self.set_codes(*codes)
        self.reseed()
        return Trim(codes, searched)

    def keep_nearer(self, trim, trips):
        """The calibration's last window: of the two codes around the sign change, keep the one nearer to it.

        The calibration compares occupancy counts. With no tone, the same comparison is the residual at the sign
        comparators (P4 and P0 less their trip points), so both candidates are simulated and compared. Their
        projections are read a period after an earlier decision, as the tone reads its own.
        """
        wanted = [search.neighbours(code) for code in trim.codes]
        known = ({}, {})
        for side in range(2):
            self.set_codes(wanted[0][side], wanted[1][side])
            decision = self.static(0.0, 0.0, decisions=SETTLED_DECISIONS)
            known[0][wanted[0][side]] = decision.projections[4]
            known[1][wanted[1][side]] = decision.projections[0]
        # P4 is -I, so the I residual is the negative of P4 less its trip point.
        sign = (-1.0, 1.0)
        trip = (trips[4], trips[0])
        chosen, residuals = [], []
        for path, (low, high) in enumerate(wanted):
            residual = {code: sign[path] * (known[path][code] - trip[path]) for code in (low, high)}
            code = search.nearer(low, high, residual[low], residual[high])
            chosen.append(code)
            residuals.append(residual[code] * 1e3)
        trim.codes, trim.residuals_mv = chosen, residuals
        self.set_codes(*chosen)
        return trim

    def trip_points(self, windows=TRIP_WINDOWS):
        """Each comparator's trip point: bisect its flip in static phase around its boundary, in the first of the
        (half-width in deg, steps) windows that holds it.

        Returns the differential projection at the flip (V) and the flip phase (deg) of each comparator.
        """
        trips, flips = np.zeros(phase.COMPARATORS), np.zeros(phase.COMPARATORS)
        for k in range(phase.COMPARATORS):
            centre = k * phase.SECTOR_DEG
            flip = search.widening(lambda window, steps: self.find_flip(k, centre, window, steps), windows)
            # The node a period after an earlier decision sits a few tens of uV off its static level, and the tone
            # reads its projections there, so the trip point takes that offset from a run at the upper end.
            later = self.static_phase(flip.high, decisions=SETTLED_DECISIONS)
            self.trip_disagreements += later.bit(k) != 1
            offset = later.projections[k] - flip.above.projections[k]
            trips[k] = 0.5 * (flip.below.projections[k] + flip.above.projections[k]) + offset
            flips[k] = 0.5 * (flip.low + flip.high)
        return trips, flips

    def find_flip(self, k, centre, window, steps, decisions=1, edge=STATIC_EDGE):
        def decide(degrees):
            result = self.static_phase(degrees, decisions=decisions, edge=edge)
            return result.bit(k), result

        return search.bisect_flip(decide, centre - window, centre + window, steps, k)
