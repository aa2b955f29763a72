import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ref_loop.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("ref_loop_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HEADER = ".subckt tanphi_ref VDD VSS ibr iout_i iout_q"
MB = "X3 vgp a t VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=16"
MP1A = "X11 a vgp p1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16"
WIRE = "C7 VDD vgp 6.9e-13"


def test_probe_copy_moves_drains_and_keeps_gates_and_capacitors(bench):
    copy = bench.probe_copy([HEADER, MB, MP1A, WIRE, ".ends"])
    assert copy[0] == ".subckt tanphi_ref_probe VDD VSS ibr iout_i iout_q vo vgp"
    assert copy[1].split()[1:4] == ["vo", "a", "t"]
    assert copy[2].split()[1:4] == ["a", "vgp", "p1"]
    assert copy[3] == WIRE
    assert copy[-1] == ".ends"


def test_probe_copy_refuses_a_resistor_on_the_break(bench):
    with pytest.raises(SystemExit):
        bench.probe_copy([HEADER, MB, "R1 vgp VDD 1k", ".ends"])


def test_probe_copy_needs_a_driver(bench):
    with pytest.raises(SystemExit):
        bench.probe_copy([HEADER, MP1A, WIRE, ".ends"])


def test_neighbours_come_from_the_schematics_only_when_missing(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SCHEMATICS", tmp_path)
    for cell in bench.NEIGHBOURS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} a\n.ends\n")
    whole = [".subckt tanphi_bias a", ".ends", ".subckt tanphi_dac a", ".ends", HEADER, ".ends"]
    assert bench.neighbour_netlists(whole) == []
    assert bench.neighbour_netlists([HEADER, ".ends"]) == [tmp_path / "tanphi_bias.spice", tmp_path / "tanphi_dac.spice"]
    assert bench.neighbour_netlists(whole[2:]) == [tmp_path / "tanphi_bias.spice"]


def test_missing_neighbour_schematic_fails(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "SCHEMATICS", tmp_path)
    with pytest.raises(SystemExit):
        bench.neighbour_netlists([HEADER, ".ends"])


def test_deck_includes_the_neighbours_before_the_probe(bench):
    text = bench.deck("header.spice", "cells.spice", [Path("bias.spice"), Path("dac.spice")])
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes == [".include header.spice", ".include cells.spice", ".include bias.spice",
                        ".include dac.spice", ".include probe_cell.spice"]
