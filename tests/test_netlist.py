import pytest

from tanphi.netlist import (fingers, logical_lines, merged_parallel, number, read_subcircuit, subcircuit, transistors,
                            write_merged)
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
X8 VSS gIp p4p VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.0 as=0.5 ps=4.0 w=1.5 l=8
X9 VSS VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=172.77
X10 p4p gIp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=4
X11 p4p gIp VSS VSS sky130_fd_pr__pfet_01v8 w=1.5 l=8
X12 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0 ps=0 w=1.5 l=8
XM1 p4p gIp VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1.5 ad='W * 0.29' mult=2 m=2
.ends tanphi_array
"""


def test_numbers_keep_their_scale():
    assert number("1.54656k") == pytest.approx(1546.56)
    assert number("2meg") == 2e6
    assert number("3.5e-3") == 3.5e-3
    assert number("10f") == pytest.approx(1e-14)
    assert number("'W * 0.29'") is None
    assert number("VSS") is None


def test_parallel_transistors_become_one_instance_with_their_count():
    lines, merged = merged_parallel(logical_lines(ARRAY))
    devices = [line for line in lines if line.startswith("X")]
    assert merged == 2
    assert [line.split()[0] for line in devices] == ["X0", "X7", "X9", "X10", "X11", "XM1"]
    unit = devices[0].split()
    assert unit[:6] == ["X0", "p4p", "gIp", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "mult=2" in unit and "m=2" in unit and "w=1.5" in unit and "l=8" in unit
    # X8 runs the other way round: its source area lies on p4p, the merged drain
    values = dict(word.split("=") for word in unit[6:])
    assert float(values["ad"]) == pytest.approx((0.435 + 0.5) / 2)
    assert float(values["as"]) == pytest.approx((0.435 + 0.3) / 2)
    assert float(values["ps"]) == pytest.approx((3.58 + 2.0) / 2)
    idle = dict(word.split("=") for word in devices[1].split()[6:])
    assert idle["mult"] == "2" and float(idle["ps"]) == pytest.approx((1546.56 + 0) / 2)


def test_other_sizes_models_and_expressions_stay_apart():
    lines, _ = merged_parallel(logical_lines(ARRAY))
    devices = {line.split()[0]: line for line in lines if line.startswith("X")}
    assert devices["X10"].endswith("l=4") and "mult" not in devices["X10"]
    assert devices["X11"].endswith("w=1.5 l=8")
    assert devices["XM1"] == "XM1 p4p gIp VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1.5 ad='W * 0.29' mult=2 m=2"
    assert devices["X9"].endswith("l=172.77")


REFERENCE = """.subckt tanphi_ref VDD VSS a e2
X20 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X133 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40
X25 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X26 e2 VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40
X1 a e2 VSS sky130_fd_pr__res_high_po_1p41 l=131.61
X2 a e2 VSS sky130_fd_pr__res_high_po_1p41 l=131.61
.ends
"""


def test_parallel_bipolars_merge_in_their_own_order_and_resistors_stay():
    lines, merged = merged_parallel(logical_lines(REFERENCE))
    devices = [line for line in lines if line.startswith("X")]
    assert merged == 1
    assert devices[0] == "X20 VSS VSS e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=2 m=2"
    assert devices[1] == "X133 VSS VSS a sky130_fd_pr__pnp_05v5_W3p40L3p40"
    # The collector and emitter of a bipolar are not interchangeable
    assert devices[2] == "X26 e2 VSS VSS sky130_fd_pr__pnp_05v5_W3p40L3p40"
    assert [line.split()[0] for line in devices[3:]] == ["X1", "X2"]


def test_merged_netlist_is_written_with_its_note(tmp_path):
    source, target = tmp_path / "cells.spice", tmp_path / "simulated.spice"
    source.write_text(ARRAY)
    assert write_merged(source, target) == 2
    lines = target.read_text().splitlines()
    assert lines[0].startswith("* written by tanphi.netlist.write_merged")
    assert sum(line.startswith("X") for line in lines) == 6
    with pytest.raises(MeasurementError):
        write_merged(tmp_path / "missing.spice", target)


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
