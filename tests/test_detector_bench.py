from pathlib import Path

import numpy as np
import pytest

from benches import mismatch
from sim.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def step_decision(flip):
    return lambda skew: {"early": skew < flip}


# bisection

def test_bisection_brackets_known_flip():
    low, high, low_result, high_result = mismatch.bisect_flip(step_decision(0.123e-12), -4e-12, 4e-12, 8)
    assert low <= 0.123e-12 < high
    assert high - low == pytest.approx(8e-12 / 2 ** 8)
    assert low_result["early"] and not high_result["early"]


def test_bisection_finds_flip_near_either_end():
    for flip in (-3.99e-12, 3.99e-12):
        low, high, _, _ = mismatch.bisect_flip(step_decision(flip), -4e-12, 4e-12, 10)
        assert low <= flip < high


def test_bisection_rejects_window_without_flip():
    with pytest.raises(MeasurementError):
        mismatch.bisect_flip(step_decision(9e-12), -4e-12, 4e-12, 6)
    with pytest.raises(MeasurementError):
        mismatch.bisect_flip(step_decision(-9e-12), -4e-12, 4e-12, 6)


def test_bisection_rejects_swapped_sign():
    # a detector that calls early for a late ring edge never shows early below a late midpoint
    with pytest.raises(MeasurementError):
        mismatch.bisect_flip(lambda skew: {"early": skew > 0.5e-12}, -4e-12, 4e-12, 6)


# statistics

def test_worst_by_magnitude_keeps_sign_in_both_orders():
    assert mismatch.worst_by_magnitude([0.1, -0.3]) == -0.3
    assert mismatch.worst_by_magnitude([-0.3, 0.1]) == -0.3
    assert mismatch.worst_by_magnitude([0.3, -0.1]) == 0.3
    assert mismatch.worst_by_magnitude([-0.1, 0.3]) == 0.3


def test_worst_by_magnitude_rejects_garbage():
    for values in ([], [0.1, np.nan], [[0.1, 0.2]]):
        with pytest.raises(MeasurementError):
            mismatch.worst_by_magnitude(values)


def test_mean_plus_three_sigma_known_answer():
    values = np.arange(1.0, 21.0)
    expected = 10.5 + 3 * np.sqrt(35.0)
    assert mismatch.mean_plus_three_sigma(values) == pytest.approx(expected)
    assert mismatch.mean_plus_three_sigma(-values) == pytest.approx(expected)


def test_mean_plus_three_sigma_needs_every_sample():
    with pytest.raises(MeasurementError):
        mismatch.mean_plus_three_sigma(np.ones(19))
    with pytest.raises(MeasurementError):
        mismatch.mean_plus_three_sigma(np.r_[np.ones(19), np.inf])


# threshold offsets

def test_threshold_offsets_scale_with_fin_count():
    devices = [(f"n.x.d{i}", 4) for i in range(4000)] + [(f"n.x.e{i}", 16) for i in range(4000)]
    offsets = mismatch.threshold_offsets(devices, 3)
    four = np.array([offsets[f"n.x.d{i}"] for i in range(4000)])
    sixteen = np.array([offsets[f"n.x.e{i}"] for i in range(4000)])
    assert four.std() == pytest.approx(0.0125, rel=0.05)
    assert sixteen.std() == pytest.approx(0.00625, rel=0.05)


def test_threshold_offsets_follow_the_seed():
    devices = [("n.x.a", 2), ("n.x.b", 40)]
    assert mismatch.threshold_offsets(devices, 5) == mismatch.threshold_offsets(devices, 5)
    assert mismatch.threshold_offsets(devices, 5) != mismatch.threshold_offsets(devices, 6)


# device listing

def test_subckt_devices_lists_names_and_fins():
    text = (CASES / "detector_cells.sp").read_text()
    assert mismatch.subckt_devices(text, "pair") == [("nleft", 4), ("nright", 16)]


def test_subckt_devices_rejects_missing_cell_and_fin_count():
    text = (CASES / "detector_cells.sp").read_text()
    with pytest.raises(MeasurementError):
        mismatch.subckt_devices(text, "bbpd")
    with pytest.raises(MeasurementError):
        mismatch.subckt_devices(text, "nofins")


# one run's waveforms

def ramp(t, when, rising=True, width=10e-12):
    level = np.clip((t - when) / width + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def timeline(preset="late"):
    return mismatch.Timeline(100e-12, 0.0, 80e-12, preset=preset)


def waves(data_first=True, fb_after=60e-12, ref_after=62e-12):
    """A test edge with known times after the timeline's test time: pins, clock, amplifier, latch and n1."""
    test = timeline().test
    t = np.linspace(0, test + 300e-12, 6001)
    clock_at = test + ref_after + 20e-12
    first, second = clock_at + 15e-12, clock_at + 25e-12
    sod_at, soc_at = (first, second) if data_first else (second, first)
    return {
        "time": t,
        "v(fb)": ramp(t, test - 140e-12) - ramp(t, test - 50e-12) + ramp(t, test + fb_after),
        "v(ref_g)": ramp(t, test + ref_after),
        "v(n1)": VDD - ramp(t, test - 100e-12) + ramp(t, test - 20e-12) - ramp(t, test + 85e-12),
        "v(pd_clock)": ramp(t, clock_at),
        "v(pd_data)": ramp(t, test + fb_after + 20e-12),
        "v(early)": ramp(t, clock_at + 40e-12) if data_first else np.zeros_like(t),
        "v(xbbpd.sod)": ramp(t, sod_at, rising=False),
        "v(xbbpd.soc)": ramp(t, soc_at, rising=False),
    }


def test_measure_run_reads_early_decision_and_skew():
    test = timeline().test
    result = mismatch.measure_run(waves(), timeline(), VDD)
    assert result["early"] is True
    assert result["pin_skew"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert result["n1_fall"] == pytest.approx(test + 85e-12, abs=0.05e-12)
    assert result["n1_rise"] == pytest.approx(test - 20e-12, abs=0.05e-12)
    assert result["resolve_time"] == pytest.approx(40e-12, abs=0.05e-12)


def test_measure_run_reads_late_decision():
    result = mismatch.measure_run(waves(data_first=False, fb_after=64e-12), timeline(), VDD)
    assert result["early"] is False
    assert result["pin_skew"] == pytest.approx(2e-12, abs=0.05e-12)
    assert result["resolve_time"] is None


def test_measure_run_ignores_common_mode_dip_of_losing_side():
    data = waves()
    t = data["time"]
    clock_at = timeline().test + 82e-12
    # the data side crosses mid-supply first, then recovers, and the clock side wins
    data["v(xbbpd.sod)"] = VDD - 0.6 * VDD * np.exp(-(((t - clock_at - 10e-12) / 8e-12) ** 2))
    data["v(xbbpd.soc)"] = ramp(t, clock_at + 16e-12, rising=False)
    data["v(early)"] = np.zeros_like(t)
    assert mismatch.measure_run(data, timeline(), VDD)["early"] is False


def test_measure_run_rejects_latch_that_disagrees():
    data = waves()
    data["v(early)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        mismatch.measure_run(data, timeline(), VDD)


def test_measure_run_reads_preset_level():
    data = waves()
    data["v(early)"] = np.full_like(data["time"], VDD)
    result = mismatch.measure_run(data, timeline(), VDD)
    assert result["preset"] is True and result["resolve_time"] is None


def test_measure_run_rejects_unresolved_amplifier():
    data = waves()
    data["v(xbbpd.sod)"] = data["v(xbbpd.soc)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError):
        mismatch.measure_run(data, timeline(), VDD)


def test_measure_run_rejects_missing_signal():
    data = waves()
    del data["v(n1)"]
    with pytest.raises(MeasurementError):
        mismatch.measure_run(data, timeline(), VDD)


def test_logic_level_rejects_mid_supply():
    assert mismatch.logic_level(0.65, VDD) is True
    assert mismatch.logic_level(0.05, VDD) is False
    with pytest.raises(MeasurementError):
        mismatch.logic_level(0.35, VDD)


def test_ring_half_period_known_delays():
    t = np.linspace(0, 1.4e-9, 14001)
    timeline = mismatch.Timeline(300e-12, 0.0, 100e-12)
    test = timeline.test
    # starved stage 40 ps rising and 60 ps falling, mux 20 ps falling and 30 ps rising
    data = {
        "time": t,
        "v(fb_mid)": VDD - ramp(t, test + 50e-12) + ramp(t, test + 350e-12),
        "v(fb)": ramp(t, test + 90e-12) - ramp(t, test + 410e-12),
        "v(n1)": VDD - ramp(t, test + 110e-12) + ramp(t, test + 440e-12),
    }
    assert mismatch.ring_half_period(data, timeline, VDD) == pytest.approx(25e-12 + 2 * 50e-12, abs=0.05e-12)


def test_ring_half_period_rejects_missing_or_overlong_edges():
    t = np.linspace(0, 1.4e-9, 14001)
    timeline = mismatch.Timeline(300e-12, 0.0, 100e-12)
    flat = {"time": t, "v(fb_mid)": np.full_like(t, VDD), "v(fb)": np.zeros_like(t), "v(n1)": np.full_like(t, VDD)}
    with pytest.raises(MeasurementError):
        mismatch.ring_half_period(flat, timeline, VDD)
    test = timeline.test
    slow = {
        "time": t,
        "v(fb_mid)": VDD - ramp(t, test + 50e-12) + ramp(t, test + 350e-12),
        "v(fb)": ramp(t, test + 200e-12) - ramp(t, test + 500e-12),
        "v(n1)": VDD - ramp(t, test + 300e-12) + ramp(t, test + 600e-12),
    }
    with pytest.raises(MeasurementError):
        mismatch.ring_half_period(slow, timeline, VDD)


# starving bias from the operating point log

def test_bias_values_read_from_log():
    log = "Doing analysis\nv(vn) = 3.686000e-01\nv(vp) = 2.959000e-01\n"
    assert mismatch.bias_values(log, VDD) == {"vn": pytest.approx(0.3686), "vp": pytest.approx(0.2959)}


def test_bias_values_reject_missing_or_dead_bias():
    with pytest.raises(MeasurementError):
        mismatch.bias_values("v(vn) = 3.686000e-01\n", VDD)
    # a bias stuck in its zero-current state leaves vn at ground and vp at the supply
    with pytest.raises(MeasurementError):
        mismatch.bias_values("v(vn) = 1.0e-03\nv(vp) = 6.99e-01\n", VDD)
