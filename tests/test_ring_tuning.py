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

def ring_edges(periods, start=0.1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def test_period_shift_counts_the_cycle_with_a_reference_edge():
    held = ring_edges(np.full(30, 200e-12))
    periods = np.full(30, 200e-12)
    periods[10] += 0.6e-12
    toggled = ring_edges(periods)
    edge = 0.5 * (toggled[10] + toggled[11])
    expected = 0.6e-12 * (1 - 1 / 30)
    assert tuning.period_shift(toggled, held, [edge]) == pytest.approx(expected, rel=1e-6)


def test_period_shift_either_sign_and_either_order():
    held = ring_edges(np.full(30, 200e-12))
    for step in (0.4e-12, -0.4e-12):
        periods = np.full(30, 200e-12)
        periods[5] += step
        periods[20] -= 2 * step
        toggled = ring_edges(periods)
        assert tuning.period_shift(toggled, held, [toggled[5]]) == pytest.approx(0.8e-12 * (1 - 1 / 30 * 0.5),
                                                                                  rel=1e-6)


def test_period_shift_cancels_the_start_up():
    start_up = 200e-12 + 5e-12 * np.exp(-np.arange(30) / 3)
    held = ring_edges(start_up)
    periods = start_up.copy()
    periods[12] += 0.2e-12
    toggled = ring_edges(periods)
    assert tuning.period_shift(toggled, held, [toggled[12]]) == pytest.approx(0.2e-12 * (1 - 1 / 30), rel=1e-6)


def test_period_shift_of_equal_runs_is_zero():
    held = ring_edges(np.full(30, 200e-12))
    assert tuning.period_shift(held.copy(), held, [held[3]]) == pytest.approx(0.0, abs=1e-18)


def test_period_shift_rejects_garbled_input():
    held = ring_edges(np.full(30, 200e-12))
    with pytest.raises(MeasurementError):
        tuning.period_shift(held[:3], held, [held[1]])
    with pytest.raises(MeasurementError):
        tuning.period_shift(held[::-1], held, [held[3]])
    with pytest.raises(MeasurementError):
        tuning.period_shift(held + 100e-12, held, [held[3]])
    with pytest.raises(MeasurementError):
        tuning.period_shift(held, held, [held[-1] + 1e-9])


# pin slope

def edge_wave(rise, fall, period=400e-12, cycles=4, top=VDD):
    """Trapezoid that rises from 0 to top in rise seconds and falls in fall seconds."""
    t = np.linspace(0, cycles * period, cycles * 4000 + 1)
    phase = t % period
    v = np.clip(phase / rise, 0, 1)
    v = np.where(phase > period / 2, np.clip(1 - (phase - period / 2) / fall, 0, 1), v)
    return t, top * v


def test_pin_slope_of_a_known_ramp():
    t, v = edge_wave(rise=28e-12, fall=10e-12)
    slopes = ring.rising_slopes(t, v, VDD, start=100e-12)
    assert slopes.size == 3
    assert slopes.min() == pytest.approx(VDD / 28e-12, rel=2e-3)


def test_pin_slope_takes_the_rising_edge():
    slow_rise = ring.rising_slopes(*edge_wave(rise=40e-12, fall=10e-12), VDD)
    slow_fall = ring.rising_slopes(*edge_wave(rise=10e-12, fall=40e-12), VDD)
    assert slow_rise.min() == pytest.approx(VDD / 40e-12, rel=2e-3)
    assert slow_fall.min() == pytest.approx(VDD / 10e-12, rel=2e-3)


def test_pin_slope_ramp_short_of_80_percent_fails():
    with pytest.raises(MeasurementError):
        ring.rising_slopes(*edge_wave(rise=20e-12, fall=20e-12, top=0.75 * VDD), VDD)


def test_pin_slope_skips_an_edge_begun_before_start():
    t, v = edge_wave(rise=40e-12, fall=10e-12)
    slopes = ring.rising_slopes(t, v, VDD, start=405e-12)
    assert slopes.size == 3
    assert slopes.min() == pytest.approx(VDD / 40e-12, rel=2e-3)


def test_worst_slope_picks_the_least_in_either_order():
    steep, slow = np.array([30e9, 31e9]), np.array([22e9, 40e9])
    assert tuning.worst_slope([steep, slow]) == pytest.approx(22e9)
    assert tuning.worst_slope([slow, steep]) == pytest.approx(22e9)
    with pytest.raises(MeasurementError):
        tuning.worst_slope([steep, np.array([])])


# lock plan

def synthetic_ring(monkeypatch, starts, power=0.8):
    def law(band, code):
        return starts[band] * ((100 + code) / 100) ** power
    runs = []

    def run_point(corner, band, code, guess, temperature=None):
        runs.append((band, code))
        return {"frequency": law(band, code)}
    monkeypatch.setattr(tuning, "run_point", run_point)
    ranges = [(law(band, 0), law(band, 127)) for band in range(len(starts))]
    measured = {(band, code): {"frequency": law(band, code)} for band in range(len(starts)) for code in (0, 127)}
    return law, runs, ranges, measured


def test_lock_plan_known_answer(monkeypatch):
    starts = [3.9e9, 3.5e9, 3.1e9, 2.6e9, 2.3e9, 2.1e9, 1.9e9, 1.7e9]
    law, runs, ranges, measured = synthetic_ring(monkeypatch, starts)
    measured[(2, 60)] = {"frequency": law(2, 60)}
    measured[(2, 0, 45.0)] = {"frequency": 1.0}
    plan = tuning.lock_plan(None, ranges, measured)
    # band 2 is the slowest above 5 GHz at code 112 (5.65 GHz; band 3 4.74 GHz)
    assert plan["band"] == 2
    lock = 100 * (5e9 / starts[2]) ** (1 / 0.8) - 100
    assert plan["code"] == pytest.approx(lock, abs=1e-3)
    # one code of 200 units at 100 + lock units, under the power 0.8
    assert plan["gain_pct"] == pytest.approx(100 * 0.8 / (100 + lock), rel=2e-3)
    assert len(runs) <= 5


def test_lock_plan_fails_on_a_ring_that_stops(monkeypatch):
    starts = [3.9e9, 3.5e9, 3.1e9, 2.8e9, 2.5e9, 2.2e9, 2.0e9, 1.8e9]
    law, runs, ranges, measured = synthetic_ring(monkeypatch, starts)

    def stopped(corner, band, code, guess, temperature=None):
        raise MeasurementError("ring made only 1 rising edges")
    monkeypatch.setattr(tuning, "run_point", stopped)
    with pytest.raises(MeasurementError):
        tuning.lock_plan(None, ranges, measured)


def test_estimate_follows_the_power_law_between_the_band_ends():
    ranges = [(2e9, 4e9), (1e9, 3e9)]
    assert tuning.estimate(ranges, 0, 0) == pytest.approx(2e9)
    assert tuning.estimate(ranges, 0, 127) == pytest.approx(4e9)
    # the DAC current doubles from code 0 to 100 of a base of 100 units, so the frequency doubles by 227 / 100
    power = np.log(2) / np.log(227 / 100)
    assert tuning.estimate(ranges, 0, 100) == pytest.approx(2e9 * 2 ** power)
    assert tuning.estimate(ranges, 1, 64) < tuning.estimate(ranges, 0, 64)


def test_estimate_rejects_a_band_that_does_not_rise():
    with pytest.raises(MeasurementError):
        tuning.estimate([(3e9, 3e9)], 0, 64)
