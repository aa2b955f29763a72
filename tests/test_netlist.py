import pytest

from tanphi.netlist import logical_lines, read_subcircuit, subcircuit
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
