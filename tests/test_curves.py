from pathlib import Path

import pytest

from tanphi import curves, model
from tanphi.phase import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_trace_reads_the_search():
    cycles, code_i, code_q = curves.read_trace(CASES / "calibration_trace.txt")
    assert cycles[0] == 1 and cycles[-1] == 14432
    assert (code_i[0], code_q[0]) == (16, 16)
    assert (code_i[-1], code_q[-1]) == (6, 7)


@pytest.mark.parametrize("name", ["calibration_trace_garbled.txt", "no_such_trace.txt", "ramp.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(MeasurementError):
        curves.read_trace(CASES / name)


def test_enob_falls_with_offsets_at_small_amplitude():
    parameters = model.ideal(node_gain=1.56)
    parameters.trips = parameters.trips + 0.01  # 10 mV on every comparator
    curve = curves.enob_curve(parameters, [0.15, 0.4])
    assert curve[0] < curve[1] < 4.0


def test_residual_table_reads_both_paths():
    injected, left = curves.read_residuals(CASES / "trim_residuals.txt")
    assert injected.tolist() == [[20.0, -20.0], [-4.6, 9.8]]
    assert left.tolist() == [[0.9, -1.25], [-0.4, 0.3]]


@pytest.mark.parametrize("name", ["trim_residuals_short.txt", "calibration_trace.txt", "no_such_table.txt"])
def test_bad_residual_table_fails(name):
    with pytest.raises(MeasurementError):
        curves.read_residuals(CASES / name)
