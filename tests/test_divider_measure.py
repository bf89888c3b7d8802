import numpy as np
import pytest

from benches import divider, prescaler
from sim.measure import MeasurementError

VDD = 0.7


def square(t, rises, high_time):
    """Logic waveform, high for high_time after each rise, with 5 ps linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / 5e-12, 0, 1) - np.clip((t - rise - high_time) / 5e-12, 0, 1)
    return VDD * v


def prescaler_output(frequency, release, switch, stop, before, after):
    period = 1 / frequency
    rises, time = [], release + 1.3 * period
    while time < stop:
        rises.append(time)
        time += (before if time < switch else after) * period
    t = np.arange(0, stop, period / 50)
    return t, square(t, rises, 2 * period)


def test_prescaler_accepts_four_then_five():
    frequency = 10e9
    release, switch, stop = prescaler.timeline(frequency)
    t, out = prescaler_output(frequency, release, switch, stop, 4, 5)
    assert prescaler.divides(t, out, frequency, VDD, release, switch)


def test_prescaler_accepts_merge_skew_and_rejects_a_short_period():
    frequency = 10e9
    release, switch, stop = prescaler.timeline(frequency)
    period = 1 / frequency
    for lengths, good in (([4.6, 5.4], True), ([5.4, 4.6], True), ([5.0, 4.0, 5.0, 5.0], False)):
        rises, time, k = [], release + 1.3 * period, 0
        while time < stop:
            rises.append(time)
            if time < switch:
                time += 4 * period
            else:
                time += lengths[k % len(lengths)] * period
                k += 1
        t = np.arange(0, stop, period / 50)
        assert prescaler.divides(t, square(t, rises, 2 * period), frequency, VDD, release, switch) is good


@pytest.mark.parametrize("before, after", [(5, 4), (8, 10), (2, 2.5), (4, 4), (5, 5)])
def test_prescaler_rejects_wrong_or_swapped_moduli(before, after):
    frequency = 10e9
    release, switch, stop = prescaler.timeline(frequency)
    t, out = prescaler_output(frequency, release, switch, stop, before, after)
    assert not prescaler.divides(t, out, frequency, VDD, release, switch)


def test_prescaler_rejects_small_swing_and_a_stuck_output():
    frequency = 10e9
    release, switch, stop = prescaler.timeline(frequency)
    t, out = prescaler_output(frequency, release, switch, stop, 4, 5)
    assert not prescaler.divides(t, 0.35 + 0.2 * out, frequency, VDD, release, switch)
    assert not prescaler.divides(t, np.zeros_like(t), frequency, VDD, release, switch)


def test_prescaler_rejects_garbled_waveform():
    frequency = 10e9
    release, switch, stop = prescaler.timeline(frequency)
    t, out = prescaler_output(frequency, release, switch, stop, 4, 5)
    out[100] = np.nan
    with pytest.raises(MeasurementError):
        prescaler.divides(t, out, frequency, VDD, release, switch)


def test_ratios_count_input_cycles_despite_merge_skew():
    edges = np.arange(200) * 100e-12
    marks = np.array([150e-12, 150e-12 + 19 * 100e-12 + 20e-12, 150e-12 + 38 * 100e-12])
    assert divider.ratios(marks, edges) == [19, 19]
    assert divider.ratios(marks[::2], edges) == [38]


def test_ratios_need_input_edges():
    with pytest.raises(MeasurementError):
        divider.ratios([0.0, 1e-9], [0.5e-9])


def test_case_error_flags_wrong_short_and_passes_right():
    edges = np.arange(400) * 100e-12
    right = np.array([0.05, 2.05, 4.05]) * 1e-9
    assert divider.case_error("right", 20, right, right + 10e-12, edges, 2) == 0
    assert divider.case_error("factor of two", 10, right, right, edges, 2) == 1
    assert divider.case_error("off by one", 19, right, right, edges, 2) == 1
    assert divider.case_error("short", 20, right[:2], right, edges, 2) == 1
    wrong_div = np.array([0.05, 2.15, 4.05]) * 1e-9
    assert divider.case_error("one signal wrong", 20, right, wrong_div, edges, 2) == 1


def test_edge_counts_per_reference_period():
    references = np.array([0.0, 4e-9, 8e-9])
    rises = np.concatenate([np.arange(20) * 0.2e-9 + 0.1e-9, np.arange(19) * 0.21e-9 + 4.1e-9])
    assert divider.edge_counts(references, rises) == [20, 19]


def n1_wave(t, falls, bumps):
    """n1 low after each fall, with a runt of the given height 30 ps later, and high again 80 ps after the fall."""
    v = np.full_like(t, VDD)
    for fall, bump in zip(falls, bumps):
        low = (t >= fall) & (t < fall + 80e-12)
        v[low] = 0.0
        runt = (t >= fall + 30e-12) & (t < fall + 40e-12)
        v[runt] = bump
    return v


def test_low_phase_maximum_finds_the_worst_runt_in_either_order():
    t = np.arange(0, 2e-9, 0.5e-12)
    falls = [0.5e-9, 1.5e-9]
    for bumps in ([0.05, 0.12], [0.12, 0.05]):
        n1 = n1_wave(t, falls, bumps)
        assert divider.low_phase_maximum(t, n1, falls, VDD, 200e-12) == pytest.approx(0.12)


def test_low_phase_maximum_ignores_the_next_rise():
    t = np.arange(0, 1e-9, 0.5e-12)
    fall = 0.2e-9
    n1 = np.where(t < fall, VDD, 0.0)
    rise = (t >= fall + 60e-12)
    n1[rise] = np.minimum(VDD, (t[rise] - fall - 60e-12) / 50e-12 * VDD)
    assert divider.low_phase_maximum(t, n1, [fall], VDD, 200e-12) < 0.01
    runt = (t >= fall + 30e-12) & (t < fall + 40e-12)
    n1[runt] = 0.09
    assert divider.low_phase_maximum(t, n1, [fall], VDD, 200e-12) == pytest.approx(0.09)


def test_low_phase_maximum_quiet_and_missing():
    t = np.arange(0, 2e-9, 0.5e-12)
    n1 = n1_wave(t, [0.5e-9], [0.0])
    assert divider.low_phase_maximum(t, n1, [0.5e-9], VDD, 200e-12) < 0.01
    with pytest.raises(MeasurementError):
        divider.low_phase_maximum(t, np.full_like(t, VDD), [0.5e-9], VDD, 200e-12)
    with pytest.raises(MeasurementError):
        divider.low_phase_maximum(t, n1, [], VDD, 200e-12)


def test_stage_pair_delay_skips_select_windows():
    n1 = np.arange(10) * 200e-12
    fb = n1 + 70e-12
    fb[4] = n1[4] + 150e-12
    windows = [(n1[4] - 1e-12, n1[4] + 100e-12)]
    assert divider.stage_pair_delay(n1, fb, windows) == pytest.approx(70e-12)
    with pytest.raises(MeasurementError):
        divider.stage_pair_delay(n1[:2], fb[:2], [])


def test_select_delays_take_the_worst_in_either_order():
    n1 = np.array([1e-9, 2e-9])
    for tcq in ([20e-12, 35e-12], [35e-12, 20e-12]):
        sel = n1 + np.array(tcq)
        probe = sel + 40e-12
        assert divider.select_delays(n1, sel, probe) == pytest.approx(75e-12)
    with pytest.raises(MeasurementError):
        divider.select_delays(n1, n1 + 20e-12, np.array([0.5e-9]))


def test_swallow_settings():
    assert divider.swallow_settings(12) == (3, 0)
    assert divider.swallow_settings(19) == (4, 3)
    assert divider.swallow_settings(20) == (5, 0)
    with pytest.raises(ValueError):
        divider.swallow_settings(11)


def test_read_waves_drops_a_repeated_point_and_rejects_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(a)\n0 0\n1e-12 0.1\n2e-12 0.2\n2e-12 0.2\n")
    waves = prescaler.read_waves(good)
    assert list(waves["time"]) == [0, 1e-12, 2e-12]
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(a)\n0 0\n2e-12 0.1\n1e-12 0.2\n3e-12 0.2\n")
    with pytest.raises(MeasurementError):
        prescaler.read_waves(backwards)
    with pytest.raises(Exception):
        prescaler.read_waves(tmp_path / "missing.txt")
