import math

import numpy as np
import pytest

from tanphi import model
from tanphi.conv import agreement, compile_logic, model_codes, own_offsets
from tanphi.ngspice import SimulationError


def test_a_path_with_capitals_stops_before_the_logic_is_built(tmp_path):
    folder = tmp_path / "Run"
    folder.mkdir()
    with pytest.raises(SimulationError, match="no capitals"):
        compile_logic(folder, tmp_path)
    assert not (folder / "tanphi_digital.vvp").exists()


# ---- INDEPENDENT MODEL --------------------------------------------------------------------------------

def trimmed():
    """An ideal converter whose own offsets code 15 cancels exactly (code 15 sits 1.1 mV under neutral)."""
    parameters = model.ideal()
    parameters.offset_i = parameters.offset_q = 1.1e-3
    return parameters


def test_agreement_is_zero_for_the_same_converter():
    parameters = trimmed()
    agree, model_error = agreement(parameters, (15, 15), 0.15, 0.0)
    assert model_error == pytest.approx(0.0, abs=1e-9)
    assert agree == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("comparator, moved", [(3, 0.004), (6, -0.0025)])
def test_a_moved_trip_point_moves_the_agreement_by_its_asin(comparator, moved):
    # An ideal node gain of 1 makes every projection's size 1 V per V, so boundary k moves by asin(dv / A)
    # and boundary k + 8 by the same the other way, which leaves the common rotation alone.
    amplitude = 0.15
    parameters = trimmed()
    trips = np.zeros(8)
    trips[comparator] = moved
    parameters.trips = trips
    codes = model.nearest_codes(parameters)
    assert codes == (15, 15)
    agree, model_error = agreement(parameters, codes, amplitude, 0.0)
    expected = math.degrees(math.asin(abs(moved) / amplitude))
    assert model_error == pytest.approx(expected, rel=1e-6)
    assert agree == pytest.approx(expected, rel=1e-6)
    assert agreement(parameters, codes, amplitude, expected)[0] == pytest.approx(0.0, abs=1e-9)


def test_own_offsets_take_the_estimate_the_reach_and_the_trip_point():
    steps = {path: np.array([2.2 * 2 ** bit for bit in range(5)]) for path in ("i", "q")}
    gains = {"i": -0.25, "q": 0.25}
    estimate = {"i": -30.0, "q": -31.0}  # mV at code 0
    trips = np.zeros(8)
    trips[4], trips[0] = 0.5e-3, -0.25e-3
    own = own_offsets(gains, steps, estimate, trips)
    assert own["i"] == pytest.approx(1e-3 * (-30.0 + 34.1) + 0.5e-3 / 0.25)
    assert own["q"] == pytest.approx(1e-3 * (-31.0 + 34.1) + 0.25e-3 / 0.25)


def test_the_model_picks_the_code_that_cancels_its_own_offset():
    steps = {path: 1e-3 * np.array([2.2 * 2 ** bit for bit in range(5)]) for path in ("i", "q")}
    # The DAC's neutral point is half of full scale (34.1 mV), so +3.4 mV of offset wants code 14 and -5 mV code 18
    assert model_codes({"i": 3.4e-3, "q": -5.0e-3}, steps) == (14, 18)
    assert model_codes({"i": 1.1e-3, "q": 1.0e-3}, steps) == (15, 15)
