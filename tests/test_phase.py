import math
from pathlib import Path

import numpy as np
import pytest

from tanphi import phase, search

CASES = Path(__file__).parent / "cases"


def expected():
    lines = (CASES / "ramp_expected.txt").read_text().splitlines()
    trips = [float(word) for word in lines[1].split()[2:]]
    rotation = float(lines[2].split()[2])
    return trips, rotation, np.array([float(line) for line in lines[3:]])


# ---- words ----------------------------------------------------------------------------------------------

def test_every_sector_decodes_to_itself():
    words = [phase.code_word(sector) for sector in range(16)]
    assert len(set(words)) == 16
    assert words[0] == 0b00000001 and words[7] == 0xFF and words[8] == 0b11111110 and words[15] == 0
    assert [phase.decode(word) for word in words] == list(range(16))


def test_single_bubble_is_repaired_and_double_is_not():
    word = phase.code_word(4) ^ (1 << 2)  # 00011011
    assert not phase.is_valid(word)
    assert phase.decode(word) == 4
    assert phase.decode(0b01010101) is None


# ---- boundaries from a slow phase ramp ------------------------------------------------------------------

def test_slow_ramp_gives_known_boundaries():
    trips, rotation, wanted = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    found = phase.boundaries(samples.phase, samples.projections, trips)
    assert np.max(np.abs(phase.wrap(found - wanted))) < 0.05


def test_ramp_without_trip_points_is_off_by_their_shift():
    trips, rotation, wanted = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    found = phase.boundaries(samples.phase, samples.projections)
    # A trip point of +20 mV on P0 (234 mV amplitude) moves its rising boundary by +4.9 deg and its falling one by -4.9
    shift = math.degrees(math.asin(trips[0] / 0.234))
    assert phase.wrap(found[0] - wanted[0]) == pytest.approx(-shift, abs=0.1)
    assert phase.wrap(found[8] - wanted[8]) == pytest.approx(shift, abs=0.1)


def test_known_rotation_is_removed():
    trips, rotation, wanted = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    found_rotation, residuals = phase.remove_rotation(phase.boundaries(samples.phase, samples.projections, trips))
    shifts = [0.0, 1.5, -2.0, 0.5, 3.0, -1.0, 0.0, -2.5]
    assert found_rotation == pytest.approx(rotation + np.mean(shifts), abs=0.05)
    assert residuals[4] == pytest.approx(3.0 - np.mean(shifts), abs=0.05)
    assert residuals[12] == pytest.approx(3.0 - np.mean(shifts), abs=0.05)


def test_rotation_across_zero_is_removed():
    found = (np.arange(16) * 22.5 - 170.0 + 0.3 * (np.arange(16) % 2)) % 360
    rotation, residuals = phase.remove_rotation(found)
    assert rotation == pytest.approx(-169.85, abs=1e-6)
    assert np.max(np.abs(residuals)) == pytest.approx(0.15, abs=1e-6)


def test_code_faults_follow_the_words():
    trips, rotation, wanted = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    found_rotation, _ = phase.remove_rotation(phase.boundaries(samples.phase, samples.projections, trips))
    assert phase.code_faults(samples.words, samples.phase, found_rotation) == 0
    words = samples.words.copy()
    words[10] = phase.code_word(phase.decode(int(words[10])) + 2)
    words[20] = 0b01010101
    assert phase.code_faults(words, samples.phase, found_rotation) == 2


# ---- ENOB and worst case ---------------------------------------------------------------------------------

def test_ideal_quantizer_gives_four_bits():
    phases = (np.arange(256) * 31 * 360.0 / 256 + 3.7) % 360
    words = [phase.code_word(sector) for sector in phase.sector_of_phase(phases)]
    assert round(phase.phase_enob(phase.phase_errors(words, phases, 0.0)), 2) == 4.00


def test_rotated_quantizer_gives_four_bits_once_rotation_is_removed():
    phases = (np.arange(256) * 31 * 360.0 / 256 + 3.7) % 360
    words = [phase.code_word(sector) for sector in phase.sector_of_phase(phases - 15.0)]
    assert round(phase.phase_enob(phase.phase_errors(words, phases, 15.0)), 2) == 4.00
    assert phase.phase_enob(phase.phase_errors(words, phases, 0.0)) < 3.5


@pytest.mark.parametrize("values, index, value", [
    ([1.0, -3.0], 1, -3.0), ([-3.0, 1.0], 0, -3.0), ([2.0, 2.5], 1, 2.5), ([2.5, 2.0], 0, 2.5),
])
def test_worst_pick_holds_in_both_orders(values, index, value):
    assert phase.worst(values) == (index, value)


def test_worst_pick_refuses_empty_and_nan():
    with pytest.raises(phase.MeasurementError):
        phase.worst([])
    with pytest.raises(phase.MeasurementError):
        phase.worst([1.0, float("nan")])


# ---- bad inputs -----------------------------------------------------------------------------------------

def test_truncated_record_fails():
    record = phase.read_record(CASES / "truncated.txt")
    with pytest.raises(phase.MeasurementError, match="truncated"):
        phase.sample(record)


def test_missing_record_fails():
    with pytest.raises(phase.MeasurementError, match="missing"):
        phase.read_record(CASES / "no_such_record.txt")


def test_garbled_record_fails():
    with pytest.raises(phase.MeasurementError, match="garbled"):
        phase.read_record(CASES / "garbled.txt")


def test_record_without_header_fails(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("\n".join((CASES / "ramp.txt").read_text().splitlines()[2:]))
    with pytest.raises(phase.MeasurementError, match="not a tanphi record"):
        phase.read_record(path)


def test_projection_with_no_crossing_fails():
    phases = np.arange(64) * 360.0 / 64
    projections = np.column_stack([np.sin(np.radians(phases - 22.5 * k)) for k in range(8)])
    projections[:, 3] = 0.5
    with pytest.raises(phase.MeasurementError, match="comparator 3"):
        phase.boundaries(phases, projections)


# ---- searches -------------------------------------------------------------------------------------------

def test_bisection_finds_the_flip():
    flip = search.bisect_flip(lambda x: (int(x > 1.234), x), -12, 12, 12, 2)
    assert flip.low < 1.234 < flip.high and flip.high - flip.low < 0.01


def test_trip_search_with_no_flip_names_the_comparator():
    with pytest.raises(phase.NoFlip, match="comparator 5"):
        search.bisect_flip(lambda x: (0, x), -12, 12, 9, 5)
    with pytest.raises(phase.NoFlip, match="comparator 6"):
        search.bisect_flip(lambda x: (1, x), -12, 12, 9, 6)


def test_flip_beyond_three_degrees_is_found():
    flip = search.bisect_flip(lambda x: (int(x > -7.4), x), -12, 12, 9, 1)
    assert flip.low < -7.4 < flip.high


def test_narrow_window_widens_where_it_holds_no_flip():
    tried = []

    def find(window, steps):
        tried.append(window)
        return search.bisect_flip(lambda x: (int(x > -7.4), x), -window, window, steps, 1)

    flip = search.widening(find, ((3.0, 7), (12.0, 9)))
    assert tried == [3.0, 12.0]
    assert flip.low < -7.4 < flip.high


def test_no_flip_in_the_widest_window_names_the_comparator():
    def find(window, steps):
        return search.bisect_flip(lambda x: (1, x), -window, window, steps, 3)

    with pytest.raises(phase.NoFlip, match="comparator 3"):
        search.widening(find, ((3.0, 7), (12.0, 9)))


@pytest.mark.parametrize("offset_mv", [-20.0, -3.1, 0.4, 2.0, 17.0])
def test_trim_rule_cancels_an_offset(offset_mv):
    # A higher code raises the path by 1.95 mV a code, from -30.2 mV at code 0.
    step = 1.95

    def residual(code):
        return offset_mv + (code - 15.5) * step

    def measure(code_i, code_q):
        return residual(code_i) > 0, residual(code_q) > 0

    codes, searched = search.successive_approximation(measure)
    low, high = search.neighbours(codes[0])
    best = search.nearer(low, high, residual(low), residual(high))
    assert abs(residual(best)) <= step / 2 + 1e-9
    assert residual(codes[0]) <= 0 < residual(codes[0] + 1)


def test_trim_rule_reads_the_sign_comparators():
    # d4 is set for I < 0, so a clear d4 with no input means the I path reads high; d0 set means Q reads high.
    assert search.reads_high(0, 1) == (True, True)
    assert search.reads_high(1, 0) == (False, False)


# ---- datasheet figures ----------------------------------------------------------------------------------

def test_summary_gives_sixteen_boundary_errors():
    from tanphi import figures
    errors = figures.read_summary(CASES / "summary.txt")
    assert len(errors) == 16
    assert errors[2] == pytest.approx(0.432, abs=1e-3)
    assert np.max(np.abs(errors)) == pytest.approx(0.4324, abs=1e-3)


@pytest.mark.parametrize("name", ["summary_short.txt", "no_such_summary.txt"])
def test_short_or_missing_summary_fails(name):
    from tanphi import figures
    with pytest.raises(phase.MeasurementError, match="no table"):
        figures.read_summary(CASES / name)


# ---- encoder codes in the tone ---------------------------------------------------------------------------

def encoder(words):
    """What tanphi_encoder gives: the sector of the repaired word."""
    return np.array([phase.sector_of_ones(phase.repair(int(word))) for word in words])


def test_a_stuck_comparator_in_a_recorded_stream_is_counted():
    trips, _, _ = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    rotation, _ = phase.remove_rotation(phase.boundaries(samples.phase, samples.projections, trips))
    assert phase.code_faults(samples.words, samples.phase, rotation, encoder(samples.words)) == 0

    # d3 stuck high: a valid word only in sectors 3 to 10, so half the record's other words are invalid
    stuck = samples.words | (1 << 3)
    wrong = sum(not phase.is_valid(int(word)) for word in stuck)
    assert 20 <= wrong <= 36
    assert phase.code_faults(stuck, samples.phase, rotation, encoder(stuck)) >= wrong


def test_sector_errors_come_from_the_codes():
    trips, _, _ = expected()
    samples = phase.sample(phase.read_record(CASES / "ramp.txt"))
    rotation, _ = phase.remove_rotation(phase.boundaries(samples.phase, samples.projections, trips))
    codes = encoder(samples.words)
    codes[5] = (codes[5] + 3) % 16
    codes[40] = (codes[40] + 15) % 16  # one sector off is allowed
    assert phase.code_faults(samples.words, samples.phase, rotation, codes) == 1
    assert phase.encoder_mismatches(samples.words, codes) == 2
    with pytest.raises(phase.MeasurementError):
        phase.code_faults(samples.words, samples.phase, rotation, codes[:-1])


def test_mismatches_leave_words_beyond_repair_aside():
    words = [phase.code_word(3), 0b01010101, phase.code_word(3) ^ 1 << 1]
    assert phase.encoder_mismatches(words, [3, 9, 3]) == 0
    assert phase.encoder_mismatches(words, [4, 9, 2]) == 2


def test_codes_are_read_a_cycle_after_their_decision():
    period, vdd = 125e-9, 1.8
    time = np.arange(0, 6 * period, 1e-9)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    # code register takes the value n + 5 at the rising edge that ends cycle n
    value = np.floor(time / period).astype(int) + 4
    bits = np.column_stack([vdd * ((value >> k) & 1) for k in range(4)])
    edges = np.array([1, 2, 3]) * period + 0.1e-9
    assert list(phase.read_codes(time, clock, bits, edges, vdd)) == [6, 7, 8]
    with pytest.raises(phase.MeasurementError):
        phase.read_codes(time, clock, bits, np.array([5.5 * period]), vdd)
    with pytest.raises(phase.MeasurementError):
        phase.read_codes(time, clock, 0.5 * bits + 0.2, edges, vdd)
