import math
from pathlib import Path

import numpy as np
import pytest

from tanphi import model, tone_scan, trim
from tanphi.phase import MeasurementError

CASES = Path(__file__).parent / "cases"
IDEAL_MV = [2.0, 4.0, 8.0, 16.0, 32.0]


def table(sign=1.0, celsius=27.0):
    steps = 1e-3 * sign * np.array(IDEAL_MV)
    return trim.Table(celsius, {"i": steps, "q": steps.copy()}, {"i": 0.5e-3, "q": -0.8e-3}, {"i": -1.5, "q": 1.5})


def case(injected=(-0.005, 0.010), shift=(0.0012, -0.0024)):
    return trim.Case(injected, shift, 968400.0, 3.7, 1)


# ---- RESIDUAL -------------------------------------------------------------------------------------------

def test_known_residual_of_both_paths():
    # Code 16 adds +1 mV (32 - 31), code 10 adds -11 mV (20 - 31)
    i, q = trim.residuals(table(), case(), (16, 10))
    assert i == pytest.approx(-0.005 + 0.0005 + 0.0012 + 0.001)
    assert q == pytest.approx(0.010 - 0.0008 - 0.0024 - 0.011)


def test_a_reversed_dac_moves_the_residual_the_other_way():
    i, _ = trim.residuals(table(-1.0), case(), (16, 16))
    assert i == pytest.approx(-0.005 + 0.0005 + 0.0012 - 0.001)


def test_judged_at_another_temperature():
    # A step 1% larger at the other end moves code 31 by 0.31 mV
    hot = table()
    hot.steps = {path: 1.01 * hot.steps[path] for path in trim.PATHS}
    cold_i, _ = trim.residuals(table(), case(), (31, 16))
    hot_i, _ = trim.residuals(hot, case(), (31, 16))
    assert hot_i - cold_i == pytest.approx(0.31e-3)


@pytest.mark.parametrize("codes", [(32, 16), (-1, 16), (16, 3.5)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(MeasurementError):
        trim.residuals(table(), case(), codes)


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert trim.worst([0.1e-3, -1.7e-3, 1.2e-3]) == (1, pytest.approx(-1.7e-3))
    assert trim.worst([1.2e-3, -1.7e-3, 0.1e-3]) == (1, pytest.approx(-1.7e-3))
    assert trim.worst([1.7e-3, -1.7e-3]) == (0, pytest.approx(1.7e-3))


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasurementError):
        trim.worst(values)


def test_judge_finds_the_worst_case_and_path_in_both_orders():
    near, far = case(injected=(0.0, 0.0), shift=(0.0, 0.0)), case(injected=(0.0, 0.004), shift=(0.0, 0.0))
    codes = [(15, 16), (15, 16)]
    # Own offsets 0.5 and -0.8 mV, code 15 adds -1 mV and 16 adds +1 mV: the far case's Q is 4.2 mV
    assert trim.judge([table()], codes, [near, far]) == [(pytest.approx(0.0042), 1)]
    assert trim.judge([table()], codes, [far, near]) == [(pytest.approx(0.0042), 0)]
    with pytest.raises(MeasurementError):
        trim.judge([table()], codes[:1], [near, far])


def test_opposite_temperatures():
    assert trim.opposite(27.0) == [-20.0, 85.0]
    assert trim.opposite(-20.0) == [85.0]
    assert trim.opposite(85.0) == [-20.0]


def test_cases_cover_both_signs_and_three_sigma():
    found = trim.cases(2.0e-3)
    injected = np.array([item.injected for item in found])
    shifts = np.array([item.shift for item in found])
    assert injected.max() == pytest.approx(0.020) and injected.min() == pytest.approx(-0.020)
    assert shifts.max() == pytest.approx(0.006) and shifts.min() == pytest.approx(-0.006)
    assert len({item.tone_hz for item in found}) >= 3 and len({item.start_deg for item in found}) >= 3
    with pytest.raises(MeasurementError):
        trim.cases(0.0)


def test_cases_sweep_the_tolerance_at_every_amplitude():
    found = trim.cases()
    centre = model.TONE_RATIO * 8e6
    for amplitude in (0.15, 0.25, 0.4):
        tones = sorted({item.tone_hz for item in found if item.amplitude == amplitude})
        swept = [tone for tone in tones if abs(tone - centre) <= trim.TOLERANCE_HZ + 1e-6]
        assert swept[0] == pytest.approx(centre - trim.TOLERANCE_HZ)
        assert swept[-1] == pytest.approx(centre + trim.TOLERANCE_HZ)
        assert np.allclose(np.diff(swept), trim.SWEEP_STEP_HZ)
    # The locked 150 mV set comes first, unchanged
    assert [item.amplitude for item in found[:252]] == [0.15] * 252
    assert {item.tone_hz for item in found[:252]} == set(trim.TONES_HZ)


# ---- WORD STREAM ----------------------------------------------------------------------------------------

def test_words_match_the_model_tone():
    parts = [case(injected=(0.004 * k, -0.003 * k)) for k in range(3)]
    single = [trim.tone(table(), part) for part in parts]
    many = trim.Words([trim.tone(table(), part) for part in parts])
    rng = np.random.default_rng(3)
    for _ in range(300):
        codes = rng.integers(0, 32, size=(2, len(parts)))
        expected = [tone.word((int(codes[0][k]), int(codes[1][k]))) for k, tone in enumerate(single)]
        assert list(many.words(codes[0], codes[1])) == expected


def test_no_parts_fail():
    with pytest.raises(MeasurementError):
        trim.Words([])


# ---- RECORDS --------------------------------------------------------------------------------------------

def test_codes_read_back():
    codes, cycles = trim.read_codes(CASES / "trim_codes.json", 2)
    assert codes == [(16, 15), (14, 17)] and cycles == [14432, 14432]


@pytest.mark.parametrize("name, count", [("trim_codes.json", 3), ("trim_codes_unfinished.json", 2),
                                         ("trim_codes_truncated.json", 2), ("trim_codes_garbled.json", 2),
                                         ("missing.json", 2)])
def test_bad_codes_fail(name, count):
    with pytest.raises(MeasurementError):
        trim.read_codes(CASES / name, count)


def test_cases_read_back(tmp_path):
    parts = [case(), case(injected=(0.02, -0.02))]
    trim.write_cases(tmp_path / "cases.json", table(), parts)
    again, found = trim.read_cases(tmp_path / "cases.json")
    assert found == parts and np.allclose(again.steps["q"], table().steps["q"])
    (tmp_path / "cases.json").write_text((tmp_path / "cases.json").read_text()[:40])
    with pytest.raises(MeasurementError):
        trim.read_cases(tmp_path / "cases.json")


def test_a_table_with_a_missing_step_fails():
    broken = table()
    broken.steps["i"] = broken.steps["i"][:4]
    with pytest.raises(MeasurementError):
        broken.check()


# ---- TONE SCAN ------------------------------------------------------------------------------------------

def test_offset_from_count():
    assert tone_scan.offset_from_count(1024, 2048) == pytest.approx(0.0)
    # +4 mV at 150 mV leaves 1 - acos(-4/150)/pi of the samples left of zero, fewer than half
    left = 2048 * (1 - math.acos(-0.004 / 0.15) / math.pi)
    assert left < 1024
    assert tone_scan.offset_from_count(left, 2048) == pytest.approx(0.004)
    with pytest.raises(MeasurementError):
        tone_scan.offset_from_count(2049, 2048)


def test_counts_agree_with_the_model_words():
    parameters = model.ideal()
    parameters.offset_i = 0.003
    phases = model.tone_phases(2048, 0.12105, 10.0)
    d4 = (model.words(parameters, 0.15, phases, (0, 0), np.random.default_rng(1), ripple=0) >> 4) & 1
    # The ideal model's DAC at code 0 adds -31 steps of 2.2 mV
    offset = 0.003 + model.dac_level(parameters.steps_i, 0)
    assert tone_scan.left_counts(0.12105, [offset], [10.0])[0, 0] == int(d4.sum())


def test_a_comb_tone_reads_a_large_count_error():
    # A tooth of the comb 1 deg from 90 deg crosses the threshold of a 3 mV offset
    starts = [89.0]
    offsets = np.linspace(-0.003, 0.003, 25)
    comb = tone_scan.count_error(tone_scan.left_counts(0.125, offsets, starts), offsets)
    spread = tone_scan.count_error(tone_scan.left_counts(0.12105, offsets, starts), offsets)
    # Eight phases of one-eighth of the clock: a count that jumps by 256 samples
    assert comb[0] > 100 and spread[0] < 5
    assert comb[1] > 10 * spread[1]


def test_whole_periods_read_zero_offset_and_a_known_offset():
    starts = [3.7, 127.1, 248.9]
    left, total = tone_scan.period_counts(0.12105, [0.0, 0.004], starts, periods=248, amplitude=0.15)
    # Half of every window lies left of zero at no offset; +4 mV leaves fewer samples left of zero
    assert np.all(np.abs(2 * left[:, 0] - total[:, 0]) <= 2)
    assert np.all(left[:, 1] < left[:, 0])
    assert np.all(np.abs(total - 248 / 0.12105) <= 2)
    assert tone_scan.period_error(left, total, [0.0, 0.004], amplitude=0.15) < 0.4e-3


def test_whole_periods_do_not_depend_on_the_start():
    # 2048 samples of this tone are 266.85 periods, so a fixed window of them reads the start phase
    offsets = np.linspace(-0.003, 0.003, 13)
    starts = np.linspace(0.0, 350.0, 36)
    fixed = tone_scan.count_error(tone_scan.left_counts(0.1303, offsets, starts), offsets)[1]
    left, total = tone_scan.period_counts(0.1303, offsets, starts, periods=248)
    assert tone_scan.period_error(left, total, offsets) < 0.6 * fixed


def test_a_comb_tone_still_reads_a_large_error_in_whole_periods():
    offsets = np.linspace(-0.003, 0.003, 25)
    left, total = tone_scan.period_counts(23 / 190, offsets, [89.0], amplitude=0.4)
    spread = tone_scan.period_counts(0.12105, offsets, [89.0], amplitude=0.4)
    assert tone_scan.period_error(left, total, offsets, 0.4) > 3 * tone_scan.period_error(*spread, offsets, 0.4)


def test_bad_period_windows_fail():
    with pytest.raises(MeasurementError):
        tone_scan.period_counts(0.12105, [0.2], [0.0], amplitude=0.15)
    with pytest.raises(MeasurementError):
        tone_scan.period_error(np.array([[5]]), np.array([[4]]), [0.0])
    with pytest.raises(MeasurementError):
        tone_scan.period_counts(0.0, [0.0], [0.0])


def test_pick_takes_the_least_error_in_both_orders():
    rows = np.array([[0.95e6, 0.11875, 2, 0.5e-3, 2, 0.5e-3], [0.97e6, 0.12125, 1, 0.3e-3, 1, 0.2e-3],
                     [0.99e6, 0.12375, 3, 0.6e-3, 2, 0.4e-3]])
    assert tone_scan.pick(rows) == 1
    assert tone_scan.pick(rows[::-1]) == 1


def test_bad_scan_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        tone_scan.read_table(CASES / "tone_scan_short.txt")
    with pytest.raises(MeasurementError):
        tone_scan.read_table(tmp_path / "missing.txt")
    with pytest.raises(MeasurementError):
        tone_scan.pick(np.empty((0, 6)))
