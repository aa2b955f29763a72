import json
import math

import numpy as np
import pytest

from tanphi import model, phase
from tanphi.phase import MeasurementError

AMPLITUDE = 0.15


def untrimmed():
    parameters = model.ideal()
    parameters.steps_i = parameters.steps_q = np.zeros(model.BITS)
    return parameters


def uniform_phases(count=36000):
    return (np.arange(count) + 0.5) * 360.0 / count


# ---- HALF-PLANE IMBALANCE -------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.004, -0.004, 0.02, -0.02])
def test_imbalance_follows_the_arcsine_of_an_i_offset(offset):
    # A Comparative Analysis of Phase-Domain ADC and Amplitude-Domain IQ ADC, Section V-D:
    # (right - left) / N = 2 asin(e / A) / pi
    parameters = untrimmed()
    parameters.offset_i = offset
    found = model.words(parameters, AMPLITUDE, uniform_phases(), (15, 15), np.random.default_rng(1), ripple=0)
    d4 = (found >> 4) & 1
    expected = 2 * math.asin(offset / AMPLITUDE) / math.pi
    assert model.imbalance(d4) == pytest.approx(expected, abs=1e-4)


def test_a_q_offset_leaves_left_and_right_alone():
    parameters = untrimmed()
    parameters.offset_q = 0.02
    found = model.words(parameters, AMPLITUDE, uniform_phases(), (15, 15), np.random.default_rng(1), ripple=0)
    assert model.imbalance((found >> 4) & 1) == pytest.approx(0.0, abs=1e-4)


def test_no_samples_have_no_imbalance():
    with pytest.raises(MeasurementError):
        model.imbalance([])


# ---- ENOB -----------------------------------------------------------------------------------------------

def test_ideal_model_gives_four_bits():
    parameters = untrimmed()
    assert model.enob(parameters, AMPLITUDE, codes=(0, 0)) == pytest.approx(4.0, abs=0.005)


def test_comparator_offsets_lower_enob_as_phase_noise():
    # Section V-B of the same paper: offsets of sigma V on a node of amplitude A act as phase noise of
    # sigma / A rad, which adds in power to the quantisation error of 22.5 deg / sqrt(12).
    sigma_deg = 6.0
    sigma = AMPLITUDE * math.radians(sigma_deg)
    rng = np.random.default_rng(7)
    squares = []
    for _ in range(300):
        parameters = untrimmed()
        parameters.trips = sigma * rng.standard_normal(phase.COMPARATORS)
        # Judged against the ideal grid, as the paper's ensemble is: no rotation removed
        phases = model.tone_phases(2048)
        found = model.words(parameters, AMPLITUDE, phases, (0, 0), rng, ripple=0)
        squares.append(np.mean(phase.phase_errors(found, phases, 0.0) ** 2))
    pooled = math.log2(360.0 / (math.sqrt(12.0) * math.sqrt(np.mean(squares))))
    assert model.offset_enob(sigma_deg) == pytest.approx(3.555, abs=0.005)
    assert pooled == pytest.approx(model.offset_enob(sigma_deg), abs=0.05)


def test_noise_lowers_enob_and_the_worst_tone_is_the_smallest():
    parameters = model.ideal()
    parameters.input_noise = 0.004
    amplitude, worst = model.worst_enob(parameters)
    assert amplitude == 0.15
    assert worst < model.enob(parameters, 0.4)


def test_worst_enob_picks_the_lower_in_both_orders():
    parameters = model.ideal()
    parameters.input_noise = 0.004
    forward = model.worst_enob(parameters, (0.15, 0.4))
    backward = model.worst_enob(parameters, (0.4, 0.15))
    assert forward == backward and forward[0] == 0.15


# ---- BOUNDARIES -----------------------------------------------------------------------------------------

def test_ideal_boundaries_lie_on_the_grid():
    parameters = model.ideal()
    a, b = parameters.coefficients()
    found = model.boundaries(a, b, np.zeros(8), np.zeros(8), AMPLITUDE)
    assert np.allclose(found, 22.5 * np.arange(16))


def test_a_trip_point_moves_both_boundaries_of_its_comparator_apart():
    parameters = model.ideal()
    a, b = parameters.coefficients()
    trips = np.zeros(8)
    trips[3] = 0.01
    found = model.boundaries(a, b, np.zeros(8), trips, AMPLITUDE)
    shift = math.degrees(math.asin(0.01 / AMPLITUDE))
    assert found[3] == pytest.approx(67.5 + shift)
    assert found[11] == pytest.approx(247.5 - shift)


def test_a_projection_offset_acts_as_a_trip_point_of_the_other_sign():
    parameters = untrimmed()
    parameters.projection_offsets = np.zeros(8)
    parameters.projection_offsets[3] = -0.01
    a, b = parameters.coefficients()
    found = model.boundaries(a, b, model.node_offsets(parameters, (0, 0)), np.zeros(8), AMPLITUDE)
    shift = math.degrees(math.asin(0.01 / AMPLITUDE))
    assert found[3] == pytest.approx(67.5 + shift)
    assert found[11] == pytest.approx(247.5 - shift)
    assert found[2] == pytest.approx(45.0)


def test_trim_removes_an_injected_offset_to_half_a_step():
    parameters = model.ideal()
    codes = model.nearest_codes(parameters, injected=(0.012, -0.017))
    left = model.residual(parameters, codes, injected=(0.012, -0.017))
    assert all(abs(value) <= 1.1e-3 + 1e-9 for value in left)
    assert codes[0] < 15 and codes[1] > 16


def test_an_offset_beyond_the_amplitude_fails():
    parameters = model.ideal()
    a, b = parameters.coefficients()
    with pytest.raises(MeasurementError):
        model.boundaries(a, b, np.full(8, 0.2), np.zeros(8), AMPLITUDE)


# ---- PARAMETER FILE -------------------------------------------------------------------------------------

def test_parameters_read_back(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = model.ideal()
    parameters.offset_i = 0.001
    model.write_parameters(path, parameters)
    again = model.read_parameters(path)
    assert again.offset_i == 0.001 and np.allclose(again.weights_q, parameters.weights_q)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_parameters(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"weights_i": [1, 2')
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


def test_parameter_file_with_a_short_list_fails(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(path, model.ideal())
    record = json.loads(path.read_text())
    record["trips"] = record["trips"][:7]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError):
        model.read_parameters(path)


# ---- SUPPLY RIPPLE --------------------------------------------------------------------------------------

def test_a_trip_shift_moves_the_boundaries_by_its_arcsine():
    parameters = model.ideal(node_gain=1.5)
    parameters.steps_i = parameters.steps_q = np.zeros(model.BITS)
    parameters.supply = np.zeros(8)
    parameters.supply[5] = -2e-3
    found = model.ripple_shift(parameters, AMPLITUDE)
    assert found == pytest.approx(math.degrees(math.asin(2e-3 * model.RIPPLE_V / (AMPLITUDE * 1.5))), rel=1e-6)


def test_ripple_shift_starts_from_the_trip_points():
    parameters = untrimmed()
    parameters.trips = np.full(8, 0.09)
    parameters.supply = np.full(8, 1.0)
    expected = math.degrees(math.asin((0.09 + model.RIPPLE_V) / AMPLITUDE) - math.asin(0.09 / AMPLITUDE))
    assert model.ripple_shift(parameters, AMPLITUDE) == pytest.approx(expected, rel=1e-6)


def test_ripple_shift_takes_given_shifts_and_the_larger_in_both_orders():
    parameters = untrimmed()
    small, large = np.zeros(8), np.zeros(8)
    small[1], large[6] = 1e-3, -3e-3
    expected = math.degrees(math.asin(3e-3 * model.RIPPLE_V / AMPLITUDE))
    assert model.ripple_shift(parameters, AMPLITUDE, small + large) == pytest.approx(expected, rel=1e-6)
    small[6], large[1] = -1e-3, 3e-3
    small[1] = large[6] = 0.0
    assert model.ripple_shift(parameters, AMPLITUDE, small + large) == pytest.approx(expected, rel=1e-6)
    assert model.ripple_shift(parameters, AMPLITUDE) == 0.0


def test_ripple_shift_fails_on_a_short_list():
    with pytest.raises(MeasurementError):
        model.ripple_shift(model.ideal(), AMPLITUDE, np.zeros(7))
