import numpy as np
import pytest

from benches import divider, prescaler
from sim.measure import MeasurementError
from sim.spice import Corner

VDD = 0.7


def square(t, rises, high_time):
    """Logic waveform, high for high_time after each rise, with 5 ps linear edges."""
    v = np.zeros_like(t)
    for rise in rises:
        v += np.clip((t - rise) / 5e-12, 0, 1) - np.clip((t - rise - high_time) / 5e-12, 0, 1)
    return VDD * v


def prescaler_run(moduli, counts=5, frequency=10e9, p=4, s=3, skew=0.0):
    """Clock, prescaler output and tc of a closed modulus loop: moduli repeats, and tc rises two cycles after
    the first prescaler period of each count begins; odd output edges come skew cycles late."""
    period = 1 / frequency
    release = 2.3 * period
    time, rises, marks = release + 1.1 * period, [], []
    for count in range(counts):
        for k, modulus in enumerate(moduli):
            if k == 0:
                marks.append(time + 2 * period)
            rises.append(time + (skew * period if len(rises) % 2 else 0.0))
            time += modulus * period
    stop = time + 3 * period
    t = np.arange(0, stop, period / 50)
    clock = square(t, np.arange(0, stop, period), period / 2)
    return t, clock, square(t, rises, 2 * period), square(t, marks, period), release


def test_prescaler_accepts_the_closed_loop_counts():
    t, clock, out, tc, release = prescaler_run([5, 5, 5, 4])
    assert prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)
    t, clock, out, tc, release = prescaler_run([5, 5, 5, 4], skew=0.4)
    assert prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)


@pytest.mark.parametrize("moduli", [[4, 4, 4, 5], [5, 5, 5, 5], [5, 5, 4], [10, 9], [2, 2.5, 2, 2.5, 2, 2.5, 2, 2.5, 2]])
def test_prescaler_rejects_wrong_counts_or_moduli(moduli):
    t, clock, out, tc, release = prescaler_run(moduli)
    assert not prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)


def test_prescaler_rejects_a_modulus_of_three_and_six_with_the_right_sum():
    t, clock, out, tc, release = prescaler_run([6, 6, 4, 3])
    assert not prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)


def test_prescaler_rejects_small_swing_stuck_output_and_too_few_counts():
    t, clock, out, tc, release = prescaler_run([5, 5, 5, 4])
    assert not prescaler.divides(t, clock, 0.35 + 0.2 * out / VDD, tc, VDD, release, 4, 3)
    assert not prescaler.divides(t, clock, np.zeros_like(t), tc, VDD, release, 4, 3)
    t, clock, out, tc, release = prescaler_run([5, 5, 5, 4], counts=2)
    assert not prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)


def test_prescaler_rejects_garbled_waveform():
    t, clock, out, tc, release = prescaler_run([5, 5, 5, 4])
    out[100] = np.nan
    with pytest.raises(MeasurementError):
        prescaler.divides(t, clock, out, tc, VDD, release, 4, 3)


def threshold_test(threshold_hz, calls):
    def test(frequency):
        calls.append(frequency)
        return frequency <= threshold_hz
    return test


GRID = [prescaler.grid_frequency(k, prescaler.SEARCH_STEPS) for k in range(40)]


def test_grid_runs_from_the_requirement_to_the_ceiling():
    assert GRID[0] == pytest.approx(prescaler.REQUIRED_HZ)
    assert GRID[2 ** prescaler.SEARCH_STEPS] == pytest.approx(prescaler.CEILING_HZ)
    assert GRID[1] / GRID[0] == pytest.approx(GRID[21] / GRID[20])


@pytest.mark.parametrize("guess", [5.5e9, 12e9, 19e9, 20e9, 28e9, 80e9])
def test_search_ends_below_the_threshold_from_any_guess(guess):
    calls = []
    value, bound = prescaler.highest_frequency(threshold_test(20e9, calls), prescaler.SEARCH_STEPS, guess)
    assert not bound
    assert calls[0] == prescaler.REQUIRED_HZ
    assert value == pytest.approx(max(f for f in GRID if f <= 20e9))
    assert min(f for f in calls if f > 20e9) == pytest.approx(min(f for f in GRID if f > 20e9))


def test_search_from_a_good_guess_takes_three_runs():
    calls = []
    prescaler.highest_frequency(threshold_test(20e9, calls), prescaler.SEARCH_STEPS, 19e9)
    assert len(calls) == 3


def test_search_above_the_ceiling_is_a_bound_only_when_the_top_passes():
    top = prescaler.CEILING_HZ * prescaler.CEILING_RAISE ** prescaler.CEILING_RAISES
    calls = []
    value, bound = prescaler.highest_frequency(threshold_test(45e9, calls), prescaler.SEARCH_STEPS, 40e9)
    assert not bound and prescaler.CEILING_HZ < value <= 45e9
    value, bound = prescaler.highest_frequency(threshold_test(1e12, []), prescaler.SEARCH_STEPS, 40e9)
    assert bound
    assert value == pytest.approx(max(f for f in GRID if f <= top * (1 + 1e-9)))


def test_search_below_the_requirement_stays_below_it():
    calls = []
    value, bound = prescaler.highest_frequency(threshold_test(4e9, calls), prescaler.SEARCH_STEPS, 28e9)
    assert not bound and prescaler.LOW_HZ <= value <= 4e9
    assert max(calls[1:]) < prescaler.REQUIRED_HZ


def test_search_reports_a_failing_low_end_as_zero():
    calls = []
    value, bound = prescaler.highest_frequency(threshold_test(2e9, calls), prescaler.SEARCH_STEPS, 28e9)
    assert value == 0.0 and not bound
    assert calls == [prescaler.REQUIRED_HZ, prescaler.LOW_HZ]


def test_a_failure_at_the_requirement_wins_over_a_pass_above():
    value, bound = prescaler.highest_frequency(lambda f: f != prescaler.REQUIRED_HZ, prescaler.SEARCH_STEPS, 28e9)
    assert value < prescaler.REQUIRED_HZ and not bound


def test_search_needs_a_guess():
    with pytest.raises(ValueError):
        prescaler.highest_frequency(threshold_test(20e9, []), prescaler.SEARCH_STEPS, 0.0)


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


def test_first_framed_edge_counts_from_the_restart():
    restart = 1.77e-9
    n1_rises = np.concatenate([[0.99e-9], restart + 0.43e-9 + np.arange(14) * 0.317e-9])
    # a select set 20 ps after rising n1 number 12, and one set after number 11
    assert divider.first_framed_edge(restart, n1_rises, [0.5e-9, n1_rises[12] + 20e-12]) == 12
    assert divider.first_framed_edge(restart, n1_rises, [n1_rises[11] + 20e-12, n1_rises[12] + 20e-12]) == 11
    # the rising n1 of the held cycle before the restart does not count
    assert divider.first_framed_edge(restart, n1_rises[1:], [n1_rises[12] + 20e-12]) == 12


def test_first_framed_edge_needs_a_select_and_an_edge():
    restart = 1.77e-9
    with pytest.raises(MeasurementError):
        divider.first_framed_edge(restart, [2.2e-9, 2.5e-9], [1.0e-9])
    with pytest.raises(MeasurementError):
        divider.first_framed_edge(restart, [2.2e-9, 2.5e-9], [])
    with pytest.raises(MeasurementError):
        divider.first_framed_edge(restart, [2.2e-9, 2.5e-9], [1.9e-9])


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
    n1 = np.array([1e-9, 1.2e-9, 2e-9, 2.2e-9])
    for tcq in ([20e-12, 35e-12], [35e-12, 20e-12]):
        sel = n1[[0, 2]] + np.array(tcq)
        assert divider.select_delays(n1, sel) == pytest.approx(35e-12)
    with pytest.raises(MeasurementError):
        divider.select_delays(n1, np.array([0.5e-9]))
    with pytest.raises(MeasurementError):
        divider.select_delays(n1, np.array([]))


def test_margin_from_known_edges():
    n1 = np.arange(20) * 200e-12
    fb = n1 + 66e-12
    sel = n1[[5, 15]] + np.array([30e-12, 41e-12])
    windows = [(n1[5], sel[0] + 100e-12), (n1[15], sel[1] + 100e-12)]
    margin = divider.stage_pair_delay(n1, fb, windows) - divider.select_delays(n1, sel)
    assert margin == pytest.approx(25e-12)


def test_window_edges_pair_the_ring_edge_with_the_nearest_reference():
    sel = np.array([1.0e-9, 2.0e-9])
    fb = np.array([0.9e-9, 1.04e-9, 1.3e-9, 2.05e-9])
    ref_g = np.array([1.02e-9, 2.2e-9])
    pairs = divider.window_edges(sel, fb, ref_g)
    assert pairs[0] == pytest.approx((1.04e-9, 1.02e-9))
    assert pairs[1] == pytest.approx((2.05e-9, 2.2e-9))
    with pytest.raises(MeasurementError):
        divider.window_edges(np.array([3e-9]), fb, ref_g)


def test_miss_errors_judge_each_side():
    offsets = [120e-12, 0.0, -10e-12, -22e-12, -36e-12]
    assert divider.miss_errors(offsets, [False, False, False, True, True], -15e-12, -30e-12) == 0
    assert divider.miss_errors(offsets, [False, False, False, False, True], -15e-12, -30e-12) == 0
    assert divider.miss_errors(offsets, [False, True, False, False, True], -15e-12, -30e-12) == 1
    assert divider.miss_errors(offsets, [False, False, False, False, False], -15e-12, -30e-12) == 1
    assert divider.miss_errors(offsets, [True, True, True, True, False], -15e-12, -30e-12) == 4
    with pytest.raises(MeasurementError):
        divider.miss_errors([-22e-12, 0.0], [True, False], -15e-12, -30e-12)
    with pytest.raises(MeasurementError):
        divider.miss_errors([-40e-12], [True], -15e-12, -30e-12)
    with pytest.raises(MeasurementError):
        divider.miss_errors(offsets, [False], -15e-12, -30e-12)


def test_control_errors_follow_rst_and_inj_en():
    steps = (1e-9, 5e-9, 11e-9)
    stop, period = 12.5e-9, 200e-12
    t = np.arange(0, stop, 1e-12)
    good = np.where(t < steps[0] + 50e-12, VDD, 0.0)
    pulses = (t > 6e-9) & (t < 6.1e-9) | (t > 8.4e-9) & (t < 8.5e-9) | (t > steps[2] + 30e-12)
    good[pulses] = VDD
    assert divider.control_errors(t, good, VDD / 2, steps, stop, period) == 0
    free_running = good.copy()
    free_running[(t > 3e-9) & (t < 3.1e-9)] = VDD
    assert divider.control_errors(t, free_running, VDD / 2, steps, stop, period) == 1
    never = np.where(t < steps[0] + 50e-12, VDD, 0.0)
    assert divider.control_errors(t, never, VDD / 2, steps, stop, period) == 2
    assert divider.control_errors(t, np.zeros_like(t), VDD / 2, steps, stop, period) == 3
    with pytest.raises(MeasurementError):
        divider.control_errors(t[:100], good[:100], VDD / 2, steps, stop, period)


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


def test_every_deck_carries_the_shunt_and_a_whole_picosecond_stop(tmp_path, monkeypatch):
    monkeypatch.setattr(divider.spice, "circuit", lambda name: tmp_path / f"{name}.sp")
    corner = Corner("ff", tmp_path / "h.sp", tmp_path / "n.sp", 0.735, -40.0, tmp_path)
    decks = [divider.free_ring_deck(corner, 0, 127, 1.0004e-9, None),
             divider.free_ring_deck(corner, 0, 127, 1.0004e-9, (19, 0.4e-9)),
             divider.select_deck(corner, 4, 127, 20, [1.7e-9, 6.2e-9], 1.0004e-9),
             divider.sweep_deck(corner, 7e9, [(0.0, 0.2e-9, 12)], 1.0004e-9),
             divider.control_deck(corner, 1.0004e-9)]
    for deck in decks:
        assert deck.count("rshunt=1e10") == 1
        assert ".tran 5.000e-13 1.002000e-09 0 2.000e-12" in deck


def test_low_phase_maximum_of_a_shallow_ring_cycle():
    # an injected cycle that turns at 60 mV, as the ring's own cycles do at ss, with no runt
    t = np.arange(0, 1e-9, 0.5e-12)
    fall = 0.2e-9
    n1 = np.full_like(t, VDD)
    down = (t >= fall) & (t < fall + 60e-12)
    n1[down] = VDD - (VDD - 0.06) * (t[down] - fall) / 60e-12
    up = t >= fall + 60e-12
    n1[up] = np.minimum(VDD, 0.06 + (t[up] - fall - 60e-12) / 50e-12 * VDD)
    assert divider.low_phase_maximum(t, n1, [fall], VDD, 200e-12) == pytest.approx(0.06, abs=2e-3)
    with pytest.raises(MeasurementError):
        divider.low_phase_maximum(t, n1, [fall], VDD, 20e-12)


def test_reference_injections_keep_references_inside_a_window():
    sel_rises = np.array([1.0e-9, 2.0e-9, 3.0e-9])
    sel_falls = sel_rises + 100e-12
    # inside the first window, before the second opens, and after the third has closed
    ref_g = np.array([0.5e-9, 1.02e-9, 1.99e-9, 3.2e-9])
    n1_falls = np.array([0.51e-9, 1.03e-9, 2.001e-9, 3.21e-9])
    fb_rises = sel_rises + 20e-12
    assert divider.reference_injections(sel_rises, sel_falls, ref_g, n1_falls, fb_rises) == pytest.approx([1.03e-9])
    assert divider.reference_injections(sel_rises, sel_falls, ref_g[::-1], n1_falls, fb_rises) == \
        pytest.approx([1.03e-9])


def test_reference_injections_take_the_first_fall_after_the_reference():
    sel_rises = np.array([1.0e-9, 2.0e-9])
    sel_falls = sel_rises + 100e-12
    ref_g = np.array([1.03e-9, 2.01e-9])
    n1_falls = np.array([0.8e-9, 1.04e-9, 1.2e-9, 2.02e-9])
    fb_rises = sel_rises + 30e-12
    assert divider.reference_injections(sel_rises, sel_falls, ref_g, n1_falls, fb_rises) == \
        pytest.approx([1.04e-9, 2.02e-9])


def test_reference_injections_leave_out_a_reference_before_the_rings_own_edge():
    # in the second window fb rises only after the window has closed
    sel_rises = np.array([1.0e-9, 2.0e-9])
    sel_falls = sel_rises + 60e-12
    ref_g = np.array([1.045e-9, 2.008e-9])
    n1_falls = ref_g + 10e-12
    fb_rises = np.array([1.047e-9, 2.15e-9])
    assert divider.reference_injections(sel_rises, sel_falls, ref_g, n1_falls, fb_rises) == \
        pytest.approx([1.055e-9])
    assert divider.reference_injections(sel_rises, sel_falls, ref_g[::-1], n1_falls, fb_rises) == \
        pytest.approx([1.055e-9])
    with pytest.raises(MeasurementError):
        divider.reference_injections(sel_rises[::-1], sel_falls, ref_g, n1_falls, fb_rises)


def test_reference_injections_need_a_fall_inside_the_window():
    sel_rises = np.array([1.0e-9])
    fb_rises = np.array([1.05e-9])
    with pytest.raises(MeasurementError):
        divider.reference_injections(sel_rises, sel_rises + 100e-12, [1.02e-9], [1.15e-9], fb_rises)
    with pytest.raises(MeasurementError):
        divider.reference_injections(sel_rises, sel_rises + 100e-12, [1.02e-9], [], fb_rises)
    # a window still open at the end of the run
    assert divider.reference_injections(sel_rises, [], [1.02e-9], [1.03e-9], fb_rises) == pytest.approx([1.03e-9])


def test_window_close_margins_need_an_injection():
    t = np.arange(0, 2e-9, 1e-12)
    flat = np.zeros_like(t)
    waves = {"v(n1)": flat, "v(fb)": flat, "v(sel)": flat, "v(selb)": flat}
    edges = {"sel": np.array([1.0e-9]), "sel_fall": np.array([1.1e-9]), "n1_fall": np.array([1.05e-9]),
             "fb": np.array([1.04e-9])}
    with pytest.raises(MeasurementError):
        divider.window_close_margins(t, waves, edges, np.array([0.5e-9]), VDD / 2, 200e-12)


def test_transient_ends_on_a_whole_maximum_step():
    for stop, expected in ((6.225e-9, 6.226e-9), (27.705e-9, 27.706e-9), (6.224e-9, 6.224e-9)):
        line = divider.transient(stop).splitlines()[-1]
        assert float(line.split()[2]) == pytest.approx(expected, abs=1e-16)


def test_free_frequency_reuses_a_known_run(monkeypatch, tmp_path):
    def no_run(*arguments, **options):
        raise AssertionError("a known ring ran again")
    monkeypatch.setattr(divider.spice, "run", no_run)
    known = {(3, 127): 5.1e9}
    assert divider.free_frequency(None, 3, 127, 3e9, tmp_path, known) == 5.1e9


def test_free_frequency_runs_an_unknown_point(monkeypatch, tmp_path):
    def failed_run(*arguments, **options):
        raise divider.spice.SimulationError("ring: ngspice exit code 1")
    monkeypatch.setattr(divider.spice, "run", failed_run)
    corner = divider.spice.Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 25.0, tmp_path)
    known = {(3, 127): 5.1e9}
    with pytest.raises(divider.spice.SimulationError):
        divider.free_frequency(corner, 3, 126, 3e9, tmp_path, known)
    assert known == {(3, 127): 5.1e9}
