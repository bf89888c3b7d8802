import numpy as np
import pytest

from benches import tuning
from sim import ring
from sim.measure import MeasurementError

VDD = 0.7


def square(t, frequency, duty, delay=0.0, edge=5e-12):
    """Clock with linear edges, rising at delay + k / frequency."""
    period = 1.0 / frequency
    phase = (t - delay) % period
    high = duty * period
    v = np.where(phase < edge, phase / edge, 1.0)
    v = np.where(phase >= high, np.clip(1.0 - (phase - high) / edge, 0.0, 1.0), v)
    return VDD * v


def ring_waves(frequency=5e9, duty=0.48, cycles=12, core=150e-6, outbuf=40e-6):
    t = np.linspace(0, cycles / frequency, cycles * 400 + 1)
    return {
        "time": t,
        "v(n2)": square(t, frequency, 0.5, delay=0.1 / frequency),
        "v(out)": square(t, frequency, duty, delay=0.3 / frequency),
        "v(vn)": np.full_like(t, 0.36),
        "v(vp)": np.full_like(t, 0.31),
        "i(vdd_core)": np.full_like(t, -core),
        "i(vdd_out)": np.full_like(t, -outbuf),
    }


# free-running analysis

def test_analyse_known_ring():
    result = ring.analyse(ring_waves(), VDD, cycles=4)
    assert result["frequency"] == pytest.approx(5e9, rel=1e-3)
    assert result["duty"] == pytest.approx(0.48, abs=0.003)
    assert result["duty_min"] <= result["duty"] <= result["duty_max"]
    assert result["vn"] == pytest.approx(0.36)
    assert result["vp"] == pytest.approx(0.31)
    assert result["core_current"] == pytest.approx(150e-6, rel=1e-3)
    assert result["outbuf_current"] == pytest.approx(40e-6, rel=1e-3)


def test_analyse_duty_is_not_inverted():
    result = ring.analyse(ring_waves(duty=0.40), VDD, cycles=4)
    assert result["duty"] == pytest.approx(0.40, abs=0.003)


def test_analyse_needs_cycles():
    with pytest.raises(MeasurementError):
        ring.analyse(ring_waves(cycles=3), VDD, cycles=4)


def test_analyse_needs_every_wave():
    waves = ring_waves()
    del waves["v(out)"]
    with pytest.raises(KeyError):
        ring.analyse(waves, VDD, cycles=4)


def test_code_bits_most_significant_first():
    assert ring.bits(5, 3) == [1, 0, 1]
    assert ring.bits(64, 7) == [1, 0, 0, 0, 0, 0, 0]
    assert "Vcode6 code6 vss {1*vdd}" in ring.level_sources("code", 64, 7)
    assert "Vcode0 code0 vss {0*vdd}" in ring.level_sources("code", 64, 7)
    with pytest.raises(ValueError):
        ring.bits(128, 7)


# band overlap

def test_overlap_known_pair():
    assert tuning.overlap_pct([(10.0, 13.0), (8.0, 11.0)]) == pytest.approx(100.0 / 3)


def test_overlap_uses_the_wider_span():
    assert tuning.overlap_pct([(10.0, 14.0), (9.0, 11.0)]) == pytest.approx(25.0)


def test_overlap_least_pair_in_either_place():
    narrow_last = [(10.0, 13.0), (8.0, 11.0), (7.0, 8.2)]
    narrow_first = [(10.0, 13.0), (7.2, 10.2), (5.2, 8.2)]
    assert tuning.overlap_pct(narrow_last) == pytest.approx(100 * 0.2 / 3)
    assert tuning.overlap_pct(narrow_first) == pytest.approx(100 * 0.2 / 3)


def test_overlap_gap_is_negative():
    assert tuning.overlap_pct([(10.0, 12.0), (7.0, 9.0)]) == pytest.approx(-50.0)


def test_overlap_rejects_bad_bands():
    with pytest.raises(ValueError):
        tuning.overlap_pct([(10.0, 12.0)])
    with pytest.raises(ValueError):
        tuning.overlap_pct([(10.0, 12.0), (9.0, 9.0)])


# DAC step and drift

def test_local_step_of_a_line():
    codes = (0, 64, 127)
    assert tuning.local_step(codes, [1e9 + 2e6 * c for c in codes], 64) == pytest.approx(2e6)


def test_local_step_of_a_parabola():
    codes = (0, 64, 127)
    frequencies = [3e9 + 4e6 * c - 1e4 * c * c for c in codes]
    assert tuning.local_step(codes, frequencies, 64) == pytest.approx(4e6 - 2e4 * 64)


def test_local_step_rejects_falling_or_short_input():
    with pytest.raises(ValueError):
        tuning.local_step((0, 64, 127), [3e9, 2.9e9, 2.8e9], 64)
    with pytest.raises(ValueError):
        tuning.local_step((0, 127), [3e9, 3.5e9], 64)


def test_drift_in_codes_either_way():
    assert tuning.drift_codes(5.0e9, 5.01e9, 2e6) == pytest.approx(5.0)
    assert tuning.drift_codes(5.0e9, 4.99e9, 2e6) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        tuning.drift_codes(5.0e9, 5.01e9, 0.0)


# period shift with the reference toggling

def reference_and_rises(period_high, period_low, transient=50e-12):
    t = np.linspace(0, 8e-9, 8001)
    level = np.where(((t - 1e-9) % 4e-9) < 2e-9, VDD, 0.0)
    level[t < 1e-9] = 0.0
    rises, now = [], 0.2e-9
    while now < 8e-9:
        rises.append(now)
        high = np.interp(now, t, level) > VDD / 2
        recent = any(0 <= now - edge < 150e-12 for edge in (1e-9, 3e-9, 5e-9, 7e-9))
        now += (period_high if high else period_low) + (transient if recent else 0.0)
    return np.array(rises), t, level


def test_period_shift_known_sign():
    rises, t, level = reference_and_rises(200e-12, 201e-12)
    assert tuning.period_shift(rises, t, level, 300e-12) == pytest.approx(-1e-12, abs=1e-15)


def test_period_shift_other_sign():
    rises, t, level = reference_and_rises(201e-12, 200e-12)
    assert tuning.period_shift(rises, t, level, 300e-12) == pytest.approx(1e-12, abs=1e-15)


def test_period_shift_skips_periods_after_an_edge():
    rises, t, level = reference_and_rises(200e-12, 200e-12, transient=30e-12)
    assert tuning.period_shift(rises, t, level, 300e-12) == pytest.approx(0.0, abs=1e-15)


def test_period_shift_needs_a_toggling_reference():
    rises, t, level = reference_and_rises(200e-12, 200e-12)
    with pytest.raises(MeasurementError):
        tuning.period_shift(rises, t, np.zeros_like(t), 300e-12)


# operating points inside the bands

def test_inside_point_picks_the_band_nearest_its_middle():
    ranges = [(6.0e9, 8.0e9), (4.5e9, 6.2e9), (3.5e9, 4.8e9)]
    assert tuning.inside_point(ranges, 6.1e9)[0] == 0
    assert tuning.inside_point(ranges, 4.7e9)[0] == 1
    assert tuning.inside_point(ranges, 4.1e9)[0] == 2


def test_inside_point_code_follows_the_current_law():
    # a band that runs as the square root of the DAC current
    low = 4.0e9
    high = low * np.sqrt((tuning.BASE_UNITS + 127) / tuning.BASE_UNITS)
    target = low * np.sqrt((tuning.BASE_UNITS + 40) / tuning.BASE_UNITS)
    assert tuning.inside_point([(low, high)], target) == (0, 40)
    assert tuning.inside_point([(low, high)], low) == (0, 1)


def test_inside_point_needs_a_band_that_reaches():
    with pytest.raises(ValueError):
        tuning.inside_point([(6.0e9, 8.0e9), (4.5e9, 6.2e9)], 3.0e9)
