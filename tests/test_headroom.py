import pytest

from tanphi.headroom import fill, least, probe_devices
from tanphi.netlist import logical_lines
from tanphi.phase import MeasurementError

SCHEMATIC = """.subckt tanphi_comp VDD VSS clk inp inn q qb
XMINP midn inp tail VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4
XMINN midp inn tail VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4
XMTAIL tail clk VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1
.ends
"""

EXTRACTED = """.subckt tanphi_comp VDD VSS clk inp inn q qb
X0 tail inp midn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
X1 midn inp tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
X2 midp inn tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
X3 VSS clk tail VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
.ends
"""


def test_least_nests_min_over_every_term():
    assert least(["a"]) == "a"
    assert least(["a", "b", "c"]) == "min(a, min(b, c))"
    assert least(["c", "b", "a"]) == "min(c, min(b, a))"


def test_schematic_pair_and_tail_from_their_nets():
    values = probe_devices(logical_lines(SCHEMATIC))
    assert values["pair_overdrive"] == ("min(v(probe_p) - v(xprobe.tail) - @m.xprobe.xminp.msky130_fd_pr__nfet_01v8[vth], "
                                        "v(probe_n) - v(xprobe.tail) - @m.xprobe.xminn.msky130_fd_pr__nfet_01v8[vth])")
    assert values["pair_saturation"].startswith("min(v(xprobe.midn) - v(xprobe.tail) - @m.xprobe.xminp.")
    assert values["tail_switch"] == "v(probe_clk) - @m.xprobe.xmtail.msky130_fd_pr__nfet_01v8[vth]"
    assert values["probe_saves"].split()[0] == "save"
    assert len(values["probe_saves"].split()) == 6


def test_extracted_fingers_use_node_voltages_whatever_their_orientation():
    values = probe_devices(logical_lines(EXTRACTED))
    # The pair's source is the tail on every finger, swapped or not
    assert values["pair_overdrive"].count("v(xprobe.tail)") == 3
    assert values["pair_saturation"].count("v(xprobe.midn) - v(xprobe.tail)") == 2
    assert values["pair_saturation"].count("v(xprobe.midp) - v(xprobe.tail)") == 1
    assert "x3.msky130_fd_pr__nfet_01v8[vth]" in values["tail_switch"]


def test_a_comparator_without_its_pair_fails():
    with pytest.raises(MeasurementError):
        probe_devices(logical_lines(SCHEMATIC.replace("inp tail", "inp other")))


def test_fill_replaces_markers_and_fails_on_an_unknown_one():
    text = "save @m.x.m1[vth]\nlet a = @pair_overdrive@\nalter @vq_p[sin] = [ 0 ]"
    assert fill(text, {"pair_overdrive": "1"}) == "save @m.x.m1[vth]\nlet a = 1\nalter @vq_p[sin] = [ 0 ]"
    with pytest.raises(MeasurementError):
        fill("let a = @tail_switch@", {"pair_overdrive": "1"})
