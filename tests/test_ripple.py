import pytest

from tanphi import bench, characterise, dac, ripple, search
from tanphi.phase import MeasurementError, NoFlip


def test_rising_edge_is_centred_and_falling_edge_mirrors_it():
    assert ripple.edge(40e-9, True) == [(0, -0.015), (39.5e-9, -0.015), (40.5e-9, 0.015), (1, 0.015)]
    assert ripple.edge(40e-9, False) == [(0, 0.015), (39.5e-9, 0.015), (40.5e-9, -0.015), (1, -0.015)]


def test_edge_before_the_run_fails():
    with pytest.raises(MeasurementError, match="before the run"):
        ripple.edge(0.3e-9, True)


def test_short_run_cases_hold_both_levels():
    cases = ripple.conditions(1.3e-9)
    assert cases["low level"] == [(0, -0.015), (1, -0.015)]
    assert cases["high level"] == [(0, 0.015), (1, 0.015)]
    assert cases["rising edge"][2] == (1.8e-9, 0.015)


@pytest.mark.parametrize("pair, pair_comparators", [("0", (0, 4)), ("3", (3, 7)), (2, (2, 6))])
def test_pair_gives_comparators_at_one_level(pair, pair_comparators):
    assert ripple.comparators(pair) == pair_comparators


@pytest.mark.parametrize("pair", ["4", "-1", "two", ""])
def test_unknown_or_garbled_pair_fails(pair):
    with pytest.raises(MeasurementError):
        ripple.comparators(pair)


def test_flip_beyond_the_narrow_window_is_found_in_the_next():
    windows = []

    def find(centre, window, steps):
        windows.append(window)
        return search.bisect_flip(lambda x: (int(x > 1.37), x), centre - window, centre + window, steps, 4)

    flip = ripple.flip_near(find, 0.2, ripple.SWEEP_WINDOWS)
    assert windows == [0.1, 0.2, 3.0]
    assert abs(flip - 1.37) <= 0.025


def test_no_flip_in_any_window_fails():
    def find(centre, window, steps):
        return search.bisect_flip(lambda x: (0, x), centre - window, centre + window, steps, 6)

    with pytest.raises(NoFlip, match="comparator 6"):
        ripple.flip_near(find, 0.0, ripple.SWEEP_WINDOWS)


@pytest.mark.parametrize("shifts, key, value", [
    ({(0, 4, True): 0.05, (4, 27, False): -0.2}, (4, 27, False), -0.2),
    ({(4, 27, False): -0.2, (0, 4, True): 0.05}, (4, 27, False), -0.2),
    ({(0, 1, True): 0.1, (4, 2, False): 0.15}, (4, 2, False), 0.15),
    ({(4, 2, False): 0.15, (0, 1, True): 0.1}, (4, 2, False), 0.15),
])
def test_worst_case_holds_in_both_orders(shifts, key, value):
    assert ripple.worst_case(shifts) == (key, value)


def test_every_window_resolves_a_twentieth_of_a_degree():
    for window, steps in ripple.NEAR_WINDOWS + ripple.CLEAN_WINDOWS + ripple.SWEEP_WINDOWS:
        assert 2 * window / 2 ** steps <= 0.05


@pytest.mark.parametrize("windows", [ripple.NEAR_WINDOWS, bench.TRIP_WINDOWS, characterise.TRIP_WINDOWS,
                                     dac.TRIP_WINDOWS])
def test_each_window_bisects_on_the_grid_of_the_widest(windows):
    # A flip inside the narrow window then lands in the same bracket as the wide window alone would give.
    widest, steps = windows[-1]
    grid = 2 * widest / 2 ** steps
    for window, count in windows:
        assert 2 * window / 2 ** count == pytest.approx(grid)
        assert (widest - window) / grid == pytest.approx(round((widest - window) / grid))


def test_every_held_sweep_edge_falls_inside_its_run():
    # The clock buffers put the comparators' edge a little after the source's edge at SWEEP_EDGE
    for before_ns in ripple.HELD_BEFORE_NS:
        for rising in (True, False):
            assert ripple.edge(ripple.SWEEP_EDGE - before_ns * 1e-9, rising)[1][0] > 0
    assert max(ripple.HELD_BEFORE_NS) < min(ripple.CYCLE_BEFORE_NS)


@pytest.mark.parametrize("windows", [ripple.SWEEP_WINDOWS])
def test_a_narrow_window_bisects_on_the_grid_of_the_next(windows):
    (narrow, steps), (wide, wide_steps) = windows[0], windows[1]
    grid = 2 * wide / 2 ** wide_steps
    assert 2 * narrow / 2 ** steps == pytest.approx(grid)
    assert (wide - narrow) / grid == pytest.approx(round((wide - narrow) / grid))
