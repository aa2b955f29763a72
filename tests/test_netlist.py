import pytest

from tanphi.netlist import (fingers, idle_device, logical_lines, read_subcircuit, subcircuit, transistors,
                            without_idle_devices)
from tanphi.phase import MeasurementError

NETLIST = """* two cells
.subckt first a b
r1 a b 1k
.ends
.SUBCKT second a b c
m1 a b c c nfet
+ w=1 l=2
.ENDS
"""


def test_continuations_are_joined():
    lines = logical_lines(NETLIST)
    assert "m1 a b c c nfet w=1 l=2" in lines
    assert not any(line.startswith("+") for line in lines)


def test_the_named_cell_alone_is_returned():
    body = subcircuit(logical_lines(NETLIST), "second")
    assert body[0] == ".SUBCKT second a b c"
    assert body[-1] == ".ENDS"
    assert len(body) == 3
    assert subcircuit(logical_lines(NETLIST), "first")[1] == "r1 a b 1k"


def test_a_missing_cell_fails():
    with pytest.raises(MeasurementError):
        subcircuit(logical_lines(NETLIST), "third")
    with pytest.raises(MeasurementError):
        subcircuit([], "first")


def test_a_netlist_file_is_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert read_subcircuit(path, "first") == [".subckt first a b", "r1 a b 1k", ".ends"]
    with pytest.raises(MeasurementError):
        read_subcircuit(tmp_path / "missing.spice", "first")


ARRAY = """.subckt tanphi_array VDD VSS gIp p4p
X0 p4p gIp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=8
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58
+ as=187.92 ps=1.54656k w=1.5 l=8
X8 vss VSS VSS VSS sky130_fd_pr__pfet_01v8 w=1.5 l=8
X9 VSS VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=172.77
X10 p4p p4p p4p VSS sky130_fd_pr__nfet_01v8 w=1.5 l=8
.ends tanphi_array
"""


def test_only_mosfets_on_one_net_are_idle():
    lines = logical_lines(ARRAY)
    assert [line.split()[0] for line in lines if idle_device(line)] == ["X7", "X8"]


def test_idle_devices_stand_in_with_their_draw(tmp_path):
    source, target = tmp_path / "cells.spice", tmp_path / "simulated.spice"
    source.write_text(ARRAY)
    assert without_idle_devices(source, target) == 1
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* written by tanphi.netlist.without_idle_devices")
    assert sum(line.count("agauss") for line in lines) == 4
    devices = [line for line in lines if line.startswith("X")]
    assert [line.split()[0] for line in devices] == ["X0", "X7", "X8", "X9", "X10"]
    assert devices[1] == "X7 VSS VSS VSS VSS tanphi_idle"
    assert devices[2].startswith("X8 vss VSS VSS VSS sky130_fd_pr__pfet_01v8")  # no stand-in for its model
    assert devices[0].endswith("w=1.5 l=8") and devices[3].endswith("l=172.77")
    with pytest.raises(MeasurementError):
        without_idle_devices(tmp_path / "missing.spice", target)


# A comparator's input pair as an extraction gives it: renumbered fingers, one with drain and source swapped
COMPARATOR = """.subckt tanphi_comp VDD VSS clk inp inn q qb
X3 midn inp tail VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2.5 l=1
X11 tail inp midn VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.2 as=0.3 ps=2.6 w=2.5 l=1
X12 midp inn tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
X4 tail clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X5 midn clk VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
C0 inp VSS 1f
.ends
"""


def test_transistors_are_listed_in_lower_case():
    found = transistors(logical_lines(COMPARATOR))
    assert [name for name, *_ in found] == ["x3", "x11", "x12", "x4", "x5"]
    assert found[0][1] == ["midn", "inp", "tail", "vss"]
    assert found[4][2] == "sky130_fd_pr__pfet_01v8"


def test_fingers_are_found_in_either_orientation():
    lines = logical_lines(COMPARATOR)
    assert fingers(lines, "inp", ("midn", "tail")) == [("x3", "sky130_fd_pr__nfet_01v8"),
                                                       ("x11", "sky130_fd_pr__nfet_01v8")]
    assert fingers(lines, "INN", ("tail", "midp")) == [("x12", "sky130_fd_pr__nfet_01v8")]
    assert fingers(lines, "clk", ("tail", "VSS")) == [("x4", "sky130_fd_pr__nfet_01v8")]


def test_a_missing_finger_fails():
    lines = logical_lines(COMPARATOR)
    with pytest.raises(MeasurementError):
        fingers(lines, "inp", ("midp", "tail"))
    with pytest.raises(MeasurementError):
        fingers(lines, "clk", ("outn", "VDD"))
