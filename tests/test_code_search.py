import numpy as np
import pytest

from sim import code_search
from sim.measure import MeasurementError


# operating points inside the bands

def test_inside_point_picks_the_band_nearest_its_middle():
    ranges = [(6.0e9, 8.0e9), (4.5e9, 6.2e9), (3.5e9, 4.8e9)]
    assert code_search.inside_point(ranges, 6.1e9)[0] == 0
    assert code_search.inside_point(ranges, 4.7e9)[0] == 1
    assert code_search.inside_point(ranges, 4.1e9)[0] == 2


def test_inside_point_code_follows_the_current_law():
    # a band that runs as the square root of the DAC current
    low = 4.0e9
    high = low * np.sqrt((code_search.BASE_UNITS + 127) / code_search.BASE_UNITS)
    target = low * np.sqrt((code_search.BASE_UNITS + 40) / code_search.BASE_UNITS)
    assert code_search.inside_point([(low, high)], target) == (0, 40)
    assert code_search.inside_point([(low, high)], low) == (0, 1)


def test_refined_code_lands_on_a_power_law():
    def frequency(code):
        return 3e9 * ((code_search.BASE_UNITS + code) / code_search.BASE_UNITS) ** 0.7
    points = [(0, frequency(0)), (60, frequency(60)), (127, frequency(127))]
    assert code_search.refined_code(points, frequency(30)) == 30
    assert code_search.refined_code(points[::-1], frequency(100)) == 100


def test_refined_code_rejects_falling_or_short_input():
    with pytest.raises(ValueError):
        code_search.refined_code([(0, 3e9), (127, 2.9e9)], 2.95e9)
    with pytest.raises(ValueError):
        code_search.refined_code([(0, 3e9)], 3e9)


def test_inside_point_needs_a_band_that_reaches():
    with pytest.raises(ValueError):
        code_search.inside_point([(6.0e9, 8.0e9), (4.5e9, 6.2e9)], 3.0e9)


# lock code and code gain

def power_law(start, power=0.7):
    def frequency(code):
        return start * ((code_search.BASE_UNITS + code) / code_search.BASE_UNITS) ** power
    return frequency


def test_code_at_lands_on_the_power_law_between_neighbours():
    frequency = power_law(3e9)
    points = {code: frequency(code) for code in (0, 40, 41, 127)}
    target = frequency(40.3)
    assert code_search.code_at(points, target) == pytest.approx(40.3, abs=1e-9)
    assert code_search.frequency_at(points, 40.3) == pytest.approx(target, rel=1e-12)


def test_code_at_rejects_a_target_outside_and_a_falling_or_garbled_table():
    with pytest.raises(MeasurementError):
        code_search.code_at({0: 3e9, 127: 4e9}, 4.5e9)
    with pytest.raises(MeasurementError):
        code_search.code_at({0: 3e9, 127: 2.9e9}, 2.95e9)
    with pytest.raises(MeasurementError):
        code_search.code_at({0: 3e9, 64: float("nan"), 127: 4e9}, 3.5e9)
    with pytest.raises(MeasurementError):
        code_search.code_at({0: 3e9}, 3e9)


def test_code_gain_is_one_code_in_percent_of_the_frequency():
    # 0.2 % a code, and a gain twice as large must not pass for it
    points = {100: 5.0e9, 101: 5.01e9}
    gain = code_search.code_gain_pct(points, 100.0)
    assert gain == pytest.approx(0.2, rel=1e-9)
    assert code_search.code_gain_pct({100: 5.0e9, 101: 5.02e9}, 100.0) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(MeasurementError):
        code_search.code_gain_pct(points, 102.0)


def bands(starts, power=0.7):
    laws = [power_law(start, power) for start in starts]
    calls = []

    def frequency(band, code):
        calls.append((band, code))
        return laws[band](code)
    return laws, calls, frequency


def test_lock_band_is_the_slowest_above_the_target_from_either_side():
    # band 0 the fastest; at code 112 bands 0 to 2 run above 5 GHz
    starts = [3.8e9, 3.4e9, 3.0e9, 2.8e9, 2.5e9]
    laws, calls, frequency = bands(starts)
    assert [law(112) > 5e9 for law in laws] == [True, True, True, False, False]
    for first in (0, 1, 2, 3, 4):
        calls.clear()
        band, trials = code_search.lock_band(frequency, first, 5e9, 112, bands=5, runs=5)
        assert band == 2
        assert trials[2] == pytest.approx(laws[2](112))


def test_lock_band_falls_back_to_band_0_and_counts_its_runs():
    laws, calls, frequency = bands([3.0e9, 2.8e9])
    assert code_search.lock_band(frequency, 1, 5e9, 112, bands=2)[0] == 0
    laws, calls, frequency = bands([3.8e9, 3.4e9, 3.0e9, 2.8e9, 2.5e9, 2.3e9, 2.1e9, 1.9e9])
    with pytest.raises(MeasurementError):
        code_search.lock_band(frequency, 7, 5e9, 112, runs=4)


def test_lock_bracket_finds_the_neighbours_in_few_runs():
    frequency = power_law(3.6e9, 0.9)
    lock = code_search.code_at({code: frequency(code) for code in range(128)}, 5e9)
    measured = []

    def run(code):
        measured.append(code)
        return frequency(code)
    low, points = code_search.lock_bracket(run, {0: frequency(0), 112: frequency(112), 127: frequency(127)}, 5e9)
    assert low == int(lock)
    assert points[low] <= 5e9 < points[low + 1]
    assert len(measured) <= 4


def test_lock_bracket_fails_on_a_ring_that_does_not_follow():
    with pytest.raises(MeasurementError):
        code_search.lock_bracket(lambda code: float("nan"), {0: 3e9, 127: 6e9}, 5e9)
    with pytest.raises(MeasurementError):
        code_search.lock_bracket(lambda code: 4e9, {0: 3e9, 127: 6e9}, 5e9)


def test_lock_bracket_steps_by_local_secants_on_a_bent_curve():
    # a DAC curve that rises fast near code 0 puts the first estimate six codes high, as at tt
    codes = [0, 91, 96, 112, 127]
    frequencies = [3.458e9, 5.0115e9, 5.0639e9, 5.2147e9, 5.337e9]
    curve = np.polyfit(codes, frequencies, 3)
    measured = []

    def run(code):
        measured.append(code)
        return float(np.polyval(curve, code))
    start = {code: float(np.polyval(curve, code)) for code in (0, 112, 127)}
    low, points = code_search.lock_bracket(run, start, 5e9)
    assert points[low] <= 5e9 < points[low + 1]
    assert low == 89
    assert len(measured) <= 3


def test_lock_bracket_accepts_neighbours_measured_already():
    points = {0: 3e9, 88: 4.99e9, 89: 5.01e9, 127: 6e9}
    assert code_search.lock_bracket(lambda code: pytest.fail("no run needed"), points, 5e9)[0] == 88
