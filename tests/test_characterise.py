import math

import numpy as np
import pytest

from tanphi import characterise, model
from tanphi.phase import COMPARATORS, MeasurementError

ANGLES = np.radians(22.5 * np.arange(COMPARATORS))
WEIGHTS = np.array([-6.0 * np.sin(ANGLES), 6.0 * np.cos(ANGLES)])  # node V per gate-line V
GAINS = np.array([0.27, -0.31])  # the Q gate line taken the other way round
STEP = characterise.INPUT_STEP


def operating_points(gains=GAINS, weights=WEIGHTS, levels=np.zeros(COMPARATORS), coupling=0.0):
    """A linear core: gate lines follow the inputs, nodes follow the gate lines."""
    points = {}
    for case, (i, q) in characterise.CASES.items():
        lines = np.array([gains[0] * i + coupling * q, gains[1] * q + coupling * i])
        points[case] = (lines, weights.T @ lines + levels)
    return points


# ---- GAINS AND WEIGHTS ----------------------------------------------------------------------------------

def test_split_recovers_gains_and_weights_with_their_signs():
    response = characterise.split(operating_points())
    assert np.allclose(response.gains, GAINS)
    assert np.allclose(response.weights, WEIGHTS)
    a, b = response.coefficients()
    assert a[4] == pytest.approx(-6.0 * 0.27) and b[0] == pytest.approx(6.0 * -0.31)


def test_split_keeps_the_levels_with_no_input():
    levels = np.linspace(-2e-3, 3e-3, COMPARATORS)
    assert np.allclose(characterise.split(operating_points(levels=levels)).levels, levels)


def test_split_fails_when_a_step_moves_the_other_gate_line_as_much():
    with pytest.raises(MeasurementError):
        characterise.split(operating_points(coupling=0.3))


def test_split_fails_on_a_missing_point():
    points = operating_points()
    del points["q-"]
    with pytest.raises(MeasurementError):
        characterise.split(points)


def test_split_fails_on_a_garbled_point():
    points = operating_points()
    lines, nodes = points["i+"]
    points["i+"] = (lines, np.append(nodes[:7], math.nan))
    with pytest.raises(MeasurementError):
        characterise.split(points)
    points["i+"] = (lines, nodes[:7])
    with pytest.raises(MeasurementError):
        characterise.split(points)


# ---- OFFSETS --------------------------------------------------------------------------------------------

def test_offsets_split_into_inputs_and_the_projections_own():
    a, b = GAINS[0] * WEIGHTS[0], GAINS[1] * WEIGHTS[1]
    own = np.array([0.0, 1e-3, -2e-3, 0.5e-3, 0.0, 0.0, 3e-3, -1e-3])
    levels = a * 3e-3 + b * -2e-3 + own
    i, q, rest = characterise.input_offsets(levels, a, b)
    assert i == pytest.approx(3e-3) and q == pytest.approx(-2e-3)
    assert np.allclose(rest, own)


def test_parameters_give_back_the_measured_node_levels_at_their_codes():
    levels = np.array([1e-3, -4e-3, 2e-3, 0.0, -3e-3, 5e-3, 1e-3, -2e-3])
    response = characterise.split(operating_points(levels=levels))
    steps = [-2.1e-3 * 2 ** k for k in range(model.BITS)]  # a DAC that runs the other way
    found = characterise.parameters(response, (12, 19), np.zeros(COMPARATORS), steps, steps)
    assert np.allclose(model.node_offsets(found, (12, 19)), levels)
    assert np.allclose(found.coefficients(), response.coefficients())
    assert found.projection_offsets[0] == 0 and found.projection_offsets[4] == 0


def test_nearest_code_cancels_an_offset_of_either_sign():
    steps = [2e-3 * 2 ** k for k in range(model.BITS)]
    # Levels run from -31 mV at code 0 in 2 mV steps
    assert characterise.nearest_code(5e-3, steps) == 13
    assert characterise.nearest_code(-5e-3, steps) == 18
    reversed_ = [-step for step in steps]
    assert characterise.nearest_code(5e-3, reversed_) == 18


# ---- SUPPLY AND ANGLES ----------------------------------------------------------------------------------

def test_a_node_rising_with_the_supply_lowers_its_trip_point():
    low = np.zeros(COMPARATORS)
    high = np.zeros(COMPARATORS)
    high[2], high[5] = 2e-3, -1e-3
    found = characterise.supply_sensitivity(low, high, 0.05)
    assert found[2] == pytest.approx(-0.02) and found[5] == pytest.approx(0.01)
    assert found[0] == 0


def test_supply_sensitivity_fails_on_a_short_list():
    with pytest.raises(MeasurementError):
        characterise.supply_sensitivity(np.zeros(7), np.zeros(7))


def test_angle_errors_show_one_turned_projection():
    a, b = WEIGHTS
    turned = math.radians(22.5 * 3 + 1.0)
    a, b = a.copy(), b.copy()
    a[3], b[3] = -6.0 * math.sin(turned), 6.0 * math.cos(turned)
    errors = characterise.angle_errors(a, b)
    assert errors[3] == pytest.approx(1.0 - 1.0 / 8)
    assert errors[0] == pytest.approx(-1.0 / 8)
    assert np.allclose(characterise.angle_errors(*WEIGHTS), 0.0, atol=1e-12)


# ---- NOISE ----------------------------------------------------------------------------------------------

def sweep(density=40e-9, gain=1.5, load=20e-9):
    frequency = np.logspace(math.log10(500.0), 9.0, 201)
    output = np.full_like(frequency, density)
    contributions = {"onoise_r.xcore.xarray.xr0p.rbody": np.full_like(frequency, load),
                     "onoise_r.xcore.xarray.xr0p.rbody_thermal": np.full_like(frequency, load),
                     "onoise.m.xcore.xgm_q.xm1.msky130_fd_pr__nfet_01v8_lvt": np.full_like(frequency, 30e-9)}
    return frequency, output, output / gain, contributions


def test_white_noise_is_referred_through_the_gain():
    found = characterise.referred_noise(*sweep())
    expected = 40e-9 * math.sqrt(1e9 - 500.0) / 1.5
    assert found.rms == pytest.approx(expected, rel=1e-3)
    assert found.gain == pytest.approx(1.5)
    assert found.load_share == pytest.approx((20 / 40) ** 2, rel=1e-3)


def test_noise_fails_where_the_loads_make_none():
    frequency, output, referred, contributions = sweep(load=0.0)
    with pytest.raises(MeasurementError):
        characterise.referred_noise(frequency, output, referred, contributions)


def test_noise_fails_on_a_negative_device():
    # The kit's fully-on nfet_g5v0d10v5 gives negative thermal noise
    frequency, output, referred, contributions = sweep()
    contributions["onoise.m.xcore.xsw.msky130_fd_pr__nfet_g5v0d10v5.id"] = np.full_like(frequency, -1e-9)
    with pytest.raises(MeasurementError):
        characterise.referred_noise(frequency, output, referred, contributions)


def test_noise_fails_on_a_truncated_or_garbled_sweep():
    frequency, output, referred, contributions = sweep()
    with pytest.raises(MeasurementError):
        characterise.referred_noise(frequency[:150], output[:150], referred[:150],
                                    {name: value[:150] for name, value in contributions.items()})
    output = output.copy()
    output[10] = math.nan
    with pytest.raises(MeasurementError):
        characterise.referred_noise(frequency, output, referred, contributions)


# ---- COMPARATORS ALONE ----------------------------------------------------------------------------------

T_INT = 0.7e-9


def pair_sweep(density=4e-9, gain=2e-3, stop=1e11):
    """Output current density of a pair whose input-referred density is white."""
    frequency = np.logspace(math.log10(500.0), math.log10(stop), 85)
    return frequency, np.full_like(frequency, density * gain), gain


def test_white_pair_noise_fills_the_integrator_bandwidth():
    frequency, output, gain = pair_sweep()
    found = characterise.integrator_noise(frequency, output, gain, T_INT)
    assert found == pytest.approx(4e-9 * math.sqrt(1 / (2 * T_INT)), rel=0.01)


def test_pair_noise_follows_the_integration_time_and_the_gain():
    frequency, output, gain = pair_sweep()
    short = characterise.integrator_noise(frequency, output, gain, T_INT)
    assert characterise.integrator_noise(frequency, output, gain, 2 * T_INT) == pytest.approx(short / math.sqrt(2),
                                                                                           rel=0.01)
    assert characterise.integrator_noise(frequency, output, gain / 2, T_INT) == pytest.approx(2 * short, rel=1e-6)


def test_slow_pair_noise_counts_only_above_the_band_start():
    frequency, output, gain = pair_sweep()
    flicker = output * np.sqrt(1 + 1e6 / frequency)  # corner at 1 MHz
    found = characterise.integrator_noise(frequency, flicker, gain, T_INT) ** 2
    white = characterise.integrator_noise(frequency, output, gain, T_INT) ** 2
    # A 1/f density of S x 1 MHz / f below the sinc's first lobe adds about S x 1 MHz x ln(1 / (500 Hz pi T))
    expected = (4e-9) ** 2 * 1e6 * math.log(1 / (500.0 * math.pi * T_INT))
    assert found - white == pytest.approx(expected, rel=0.1)


def test_pair_noise_fails_on_a_short_or_garbled_sweep():
    frequency, output, gain = pair_sweep(stop=1e10)
    with pytest.raises(MeasurementError):
        characterise.integrator_noise(frequency, output, gain, T_INT)
    frequency, output, gain = pair_sweep()
    with pytest.raises(MeasurementError):
        characterise.integrator_noise(frequency[:40], output, gain, T_INT)
    for broken in (math.nan, 0.0, -1e-12):
        garbled = output.copy()
        garbled[30] = broken
        with pytest.raises(MeasurementError):
            characterise.integrator_noise(frequency, garbled, gain, T_INT)
    with pytest.raises(MeasurementError):
        characterise.integrator_noise(frequency, output, 0.0, T_INT)


def latch_run(ends=(2.2e-9, 2.0e-9), thresholds=(0.80, 0.75)):
    """A clock that rises through VDD/2 at 1.3 ns and latch gaps that reach zero at ends."""
    time = np.linspace(0, 5e-9, 501)
    clock = np.clip((time - 1.2e-9) / 0.2e-9, 0, 1) * 1.8
    gaps = [1e9 * (time - end) for end in ends]
    levels = [np.full_like(time, value) for value in thresholds]
    return time, clock, gaps, levels


def test_integration_ends_where_the_first_latch_device_turns_on():
    for ends, thresholds in (((2.2e-9, 2.0e-9), (0.80, 0.75)), ((2.0e-9, 2.2e-9), (0.75, 0.80))):
        time, clock, gaps, levels = latch_run(ends, thresholds)
        found = characterise.integration_time(time, clock, 1.8, gaps, levels)
        assert found.time == pytest.approx(0.7e-9, rel=1e-6)
        assert found.threshold == pytest.approx(0.75)


def test_integration_fails_without_a_clock_edge_or_a_latch():
    time, clock, gaps, levels = latch_run()
    with pytest.raises(MeasurementError):
        characterise.integration_time(time, np.zeros_like(time), 1.8, gaps, levels)
    with pytest.raises(MeasurementError):
        characterise.integration_time(time, clock, 1.8, [gap - 10.0 for gap in gaps], levels)
    with pytest.raises(MeasurementError):
        characterise.integration_time(time, clock, 1.8, [gaps[0][:300], gaps[1]], levels)


def test_trip_shift_per_volt_from_two_supplies():
    low, high = np.zeros(COMPARATORS), np.zeros(COMPARATORS)
    low[3], high[3] = -20e-6, 10e-6
    found = characterise.trip_shift(low, high, 0.015)
    assert found[3] == pytest.approx(1e-3) and found[0] == 0
    assert characterise.trip_shift(high, low, 0.015)[3] == pytest.approx(-1e-3)
    with pytest.raises(MeasurementError):
        characterise.trip_shift(low[:7], high[:7])


def test_bisection_brackets_every_trip_point_at_once():
    trips = np.array([-1.2e-3, 0.3e-3, 1e-6, -2e-6])
    calls = []

    def decide(inputs):
        calls.append(inputs.copy())
        return inputs > trips

    low, high = characterise.bisect_together(decide, 4, 2e-3, 12)
    assert np.all(low <= trips) and np.all(trips < high)
    assert np.allclose(high - low, 4e-3 / 2 ** 12)
    assert len(calls) == 12


def test_bisection_fails_on_a_comparator_that_never_flips():
    trips = np.array([-1e-3, 2.5e-3])
    with pytest.raises(MeasurementError, match="comparator 1"):
        characterise.bisect_together(lambda inputs: inputs > trips, 2, 2e-3, 8)


def test_node_classes_share_one_level_and_spread_back():
    commons = np.array([1.30, 1.15, 1.11, 1.15, 1.3004, 1.1502, 1.1098, 1.1499])
    levels = characterise.class_levels(commons)
    assert levels == pytest.approx([1.3002, 1.150025, 1.1099])
    assert np.allclose(characterise.per_comparator([1.0, 2.0, 3.0]), [1, 2, 3, 2, 1, 2, 3, 2])
    commons[6] = 1.105
    with pytest.raises(MeasurementError):
        characterise.class_levels(commons)
