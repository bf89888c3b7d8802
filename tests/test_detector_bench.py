import importlib.machinery
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch
from sim import detector, spice
from sim.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VDD = 0.7


def step_decision(flip):
    return lambda skew: {"early": skew < flip}


# bisection

def test_bisection_brackets_known_flip():
    low, high, low_result, high_result = detector.bisect_flip(step_decision(0.123e-12), -4e-12, 4e-12, 8)
    assert low <= 0.123e-12 < high
    assert high - low == pytest.approx(8e-12 / 2 ** 8)
    assert low_result["early"] and not high_result["early"]


def test_bisection_finds_flip_near_either_end():
    for flip in (-3.99e-12, 3.99e-12):
        low, high, _, _ = detector.bisect_flip(step_decision(flip), -4e-12, 4e-12, 10)
        assert low <= flip < high


def test_bisection_rejects_window_without_flip():
    with pytest.raises(MeasurementError):
        detector.bisect_flip(step_decision(9e-12), -4e-12, 4e-12, 6)
    with pytest.raises(MeasurementError):
        detector.bisect_flip(step_decision(-9e-12), -4e-12, 4e-12, 6)


def test_bisection_rejects_swapped_sign():
    # a detector that calls early for a late ring edge never shows early below a late midpoint
    with pytest.raises(MeasurementError):
        detector.bisect_flip(lambda skew: {"early": skew > 0.5e-12}, -4e-12, 4e-12, 6)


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


def test_static_phase_error_keeps_signs():
    # mean -1, sample sigma sqrt(320 / 19); magnitudes would give mean 4 and sigma sqrt(20 / 19)
    values = np.tile([-5.0, 3.0], 10)
    expected = 1.0 + 3 * np.sqrt(320.0 / 19.0)
    assert mismatch.static_phase_error(values) == pytest.approx(expected)
    assert mismatch.static_phase_error(-values) == pytest.approx(expected)
    magnitudes = np.abs(values)
    assert abs(magnitudes.mean() + 3 * magnitudes.std(ddof=1) - expected) > 1.0


def test_static_phase_error_known_answer_one_sign():
    values = np.arange(1.0, 21.0)
    assert mismatch.static_phase_error(values) == pytest.approx(10.5 + 3 * np.sqrt(35.0))
    assert mismatch.static_phase_error(values - 10.5) == pytest.approx(3 * np.sqrt(35.0))


def test_static_phase_error_needs_every_sample():
    with pytest.raises(MeasurementError):
        mismatch.static_phase_error(np.ones(19))
    with pytest.raises(MeasurementError):
        mismatch.static_phase_error(np.r_[np.ones(19), np.inf])
    with pytest.raises(MeasurementError):
        mismatch.static_phase_error(np.r_[np.ones(19), np.nan])


def test_rms_deviation_known_answer():
    assert mismatch.rms_deviation([1.0, -3.0], -1.0) == pytest.approx(2.0)
    assert mismatch.rms_deviation([-3.0, 1.0], 1.0) == pytest.approx(np.sqrt(8.0))
    with pytest.raises(MeasurementError):
        mismatch.rms_deviation([], 0.0)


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


def test_replica_devices_in_buffer_order_with_buffer_fins():
    text = (CASES / "detector_matched.sp").read_text()
    assert mismatch.replica_devices(text) == [("nninv", 20), ("npinv", 25)]


def test_replica_devices_reject_buffer_without_replica():
    text = (CASES / "detector_noreplica.sp").read_text()
    with pytest.raises(MeasurementError):
        mismatch.replica_devices(text)


def test_replica_devices_take_every_copy():
    text = (CASES / "detector_replica_copies.sp").read_text()
    with pytest.raises(MeasurementError):
        mismatch.replica_devices(text)
    whole = text.replace(".ends refbuf", "Nninv_c ref_g mid vss vss nmos_lvt nfin=24\n.ends refbuf")
    assert mismatch.replica_devices(whole) == [
        ("npinv_a", 30), ("nninv_a", 24), ("npinv_b", 30), ("nninv_b", 24), ("npinv_c", 30), ("nninv_c", 24)]


def test_ring_instances_find_mux_and_every_stage3_copy():
    text = (CASES / "detector_ring.sp").read_text()
    assert mismatch.ring_instances(text) == ("xmux", ["xstage3a", "xstage3b", "xstage3c"])
    with pytest.raises(MeasurementError):
        mismatch.ring_instances(text.replace(".subckt ring ", ".subckt other ").replace(".ends ring\n", ".ends other\n"))
    lone = text.split(".subckt ring_without_stage3")[0].replace("n2 fb vn", "n2 fbx vn")
    with pytest.raises(MeasurementError):
        mismatch.ring_instances(lone)


def test_matched_devices_in_fixed_order():
    text = (CASES / "detector_matched.sp").read_text()
    ring = (CASES / "detector_ring.sp").read_text()
    stage3 = [(f"n.xring.xstage3{copy}.{name}", fins) for name, fins in (("npinv", 30), ("nninv", 24))
              for copy in "abc"]
    assert mismatch.matched_devices(text, ring) == [
        ("n.xbbpd.nsind", 12), ("n.xbbpd.nsinc", 12),
        ("n.xpd_reference.nnin", 6), ("n.xpd_feedback.nnin", 6),
        ("n.xpd_reference.npin", 3), ("n.xpd_feedback.npin", 3),
        ("n.xring.xmux.nnfb1", 8),
        ("n.xrefbuf.nninv", 20), ("n.xrefbuf.npinv", 25),
    ] + stage3 + [("n.xretime.nselb_n1", 10), ("n.xretime.nsel_p", 20)]


def test_matched_devices_need_the_retime_block():
    text = (CASES / "detector_matched.sp").read_text()
    ring = (CASES / "detector_ring.sp").read_text()
    without = text.split(".subckt retime")[0]
    with pytest.raises(MeasurementError):
        mismatch.matched_devices(without, ring)


# one run's waveforms

def ramp(t, when, rising=True, width=10e-12):
    level = np.clip((t - when) / width + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def timeline(preset="late"):
    # test edge at 400 ps, reference path of 50 ps, so the reference source rises at 350 ps
    return detector.Timeline(400e-12, 50e-12, 100e-12, 0.0, 80e-12, preset=preset)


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
        "v(ref_g)": ramp(t, test + ref_after, width=20e-12),
        "v(n1)": VDD - ramp(t, test - 100e-12) + ramp(t, test - 20e-12) - ramp(t, test + 85e-12),
        "v(pd_clock)": ramp(t, clock_at),
        "v(pd_data)": ramp(t, test + fb_after + 20e-12),
        "v(early)": ramp(t, clock_at + 40e-12) if data_first else np.zeros_like(t),
        "v(xbbpd.sod)": ramp(t, sod_at, rising=False),
        "v(xbbpd.soc)": ramp(t, soc_at, rising=False),
    }


def test_measure_run_reads_early_decision_and_skew():
    test = timeline().test
    result = detector.measure_run(waves(), timeline(), VDD)
    assert result["early"] is True
    assert result["pin_skew"] == pytest.approx(-2e-12, abs=0.05e-12)
    assert result["n1_fall"] == pytest.approx(test + 85e-12, abs=0.05e-12)
    assert result["n1_rise"] == pytest.approx(test - 20e-12, abs=0.05e-12)
    assert result["resolve_time"] == pytest.approx(40e-12, abs=0.05e-12)


def test_measure_run_reads_late_decision():
    result = detector.measure_run(waves(data_first=False, fb_after=64e-12), timeline(), VDD)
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
    assert detector.measure_run(data, timeline(), VDD)["early"] is False


def test_measure_run_rejects_latch_that_disagrees():
    data = waves()
    data["v(early)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasurementError):
        detector.measure_run(data, timeline(), VDD)


def test_measure_run_reads_preset_level():
    data = waves()
    data["v(early)"] = np.full_like(data["time"], VDD)
    result = detector.measure_run(data, timeline(), VDD)
    assert result["preset"] is True and result["resolve_time"] is None


def test_measure_run_rejects_unresolved_amplifier():
    data = waves()
    data["v(xbbpd.sod)"] = data["v(xbbpd.soc)"] = np.full_like(data["time"], VDD)
    with pytest.raises(MeasurementError):
        detector.measure_run(data, timeline(), VDD)


def test_measure_run_rejects_missing_signal():
    data = waves()
    del data["v(n1)"]
    with pytest.raises(MeasurementError):
        detector.measure_run(data, timeline(), VDD)


def test_logic_level_rejects_mid_supply():
    assert detector.logic_level(0.65, VDD) is True
    assert detector.logic_level(0.05, VDD) is False
    with pytest.raises(MeasurementError):
        detector.logic_level(0.35, VDD)


def test_measure_run_reads_pin_slopes():
    result = detector.measure_run(waves(), timeline(), VDD)
    assert result["fb_slope"] == pytest.approx(VDD / 10e-12, rel=0.01)
    assert result["ref_slope"] == pytest.approx(VDD / 20e-12, rel=0.01)


def test_measure_run_rejects_garbled_waveform():
    data = waves()
    data["v(fb)"] = data["v(fb)"][:-10]
    with pytest.raises(MeasurementError):
        detector.measure_run(data, timeline(), VDD)
    data = waves()
    data["v(ref_g)"][3000] = np.nan
    with pytest.raises(MeasurementError):
        detector.measure_run(data, timeline(), VDD)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(fb) v(ref_g)\n0 0 0\n1e-12 0.1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt")


def test_timeline_places_reference_and_stop():
    line = detector.Timeline(400e-12, 50e-12, 100e-12, 3e-12, 80e-12)
    assert line.reference == pytest.approx(347e-12)
    assert line.stop == pytest.approx(480e-12)
    late_reference = detector.Timeline(400e-12, 50e-12, 100e-12, -5e-12, 80e-12)
    assert late_reference.reference == pytest.approx(355e-12)
    assert late_reference.stop == pytest.approx(485e-12)
    with pytest.raises(ValueError):
        detector.Timeline(60e-12, 50e-12, 100e-12, 0.0, 80e-12)



# flip search on a ring whose fb edge moves when the window opens

INJECTION_DELAY = 1e-12
DRIFT = 0.05e-12


def stub_bench(tmp_path, flip_pin_skew, window_shift):
    """A bench whose window runs put the pins window_shift later than the skew asked for, deciding early below
    flip_pin_skew. The injection advances the ring by the pin skew less INJECTION_DELAY, on top of the free
    run's drift, so the offset is flip_pin_skew less INJECTION_DELAY."""
    bench = detector.Bench(types.SimpleNamespace(workdir=tmp_path, vdd=VDD), None)
    bench.note = lambda text: None
    calls = []

    def run(end, skew, folder, offsets=None, settle=None, preset=None, whole=False, restart=None):
        assert restart is starts.get(offsets is None)
        calls.append((skew, whole))
        pin = skew + window_shift
        result = {"early": pin < flip_pin_skew, "pin_skew": pin, "fb_slope": 15e9, "ref_slope": 30e9,
                  "selb_fall": 1e-10, "sel_rise": 1.05e-10, "sel_fall": 2e-10, "n1_rise": 0.8e-10}
        if whole:
            result["advance"] = pin - INJECTION_DELAY + DRIFT
        return result

    def startup(end, offsets, folder):
        assert offsets is not None
        return starts[False]

    # the nominal flip starts from the end's own start-up run, and a seed's from one of its own
    starts = {True: None, False: object()}
    bench.run = run
    bench.startup = startup
    return bench, calls


def stub_end():
    return detector.End("slow", 3, 47, 3e9, {}, drift=DRIFT)


@pytest.mark.parametrize("window_shift", [0.6e-12, -13e-12])
def test_flip_found_where_the_window_run_puts_the_pins(tmp_path, window_shift):
    bench, calls = stub_bench(tmp_path, -3e-12, window_shift)
    found = bench.flip(stub_end(), 4e-12, 8, "nominal")
    assert found["skew"] == pytest.approx(-3e-12 - window_shift, abs=0.04e-12)
    assert found["pin_skew"] == pytest.approx(-3e-12, abs=0.04e-12)
    assert found["offset"] == pytest.approx(-3e-12 - INJECTION_DELAY, abs=0.04e-12)
    # the placing run, one bisection in short runs and one whole run at the middle of the last step
    assert len(calls) <= 1 + 8 + 2 + 1
    assert [whole for _, whole in calls] == [False] * (len(calls) - 1) + [True]
    assert calls[-1][0] == pytest.approx(found["skew"])


def test_flip_of_a_sample_is_placed_at_the_target_pin_skew(tmp_path):
    bench, calls = stub_bench(tmp_path, 5e-12, 7.5e-12)
    found = bench.flip(stub_end(), 2e-12, 8, "seed", start=-3.9e-12, pin_target=4.6e-12)
    assert found["pin_skew"] == pytest.approx(5e-12, abs=0.02e-12)
    assert calls[0][0] == pytest.approx(-3.9e-12)
    # one placing run, then a bisection about -2.9 ps that needs no move
    assert calls[1][0] == pytest.approx(4.6e-12 - 7.5e-12)
    assert len(calls) <= 1 + 8 + 2 + 1


def test_flip_moves_a_window_that_misses_and_gives_up_after_the_last_move(tmp_path):
    bench, calls = stub_bench(tmp_path, 9e-12, 0.0)
    found = bench.flip(stub_end(), 2e-12, 6, "seed")
    assert found["pin_skew"] == pytest.approx(9e-12, abs=0.07e-12)
    bench, _ = stub_bench(tmp_path, -30e-12, 0.0)
    with pytest.raises(detector.NoFlipError):
        bench.flip(stub_end(), 2e-12, 6, "seed")


def test_flip_rejects_a_decision_that_follows_the_skew_the_wrong_way(tmp_path):
    bench, _ = stub_bench(tmp_path, -3e-12, 0.6e-12)
    original = bench.run
    bench.run = lambda end, skew, *args, **keys: dict(original(end, skew, *args, **keys), early=skew > -3e-12)
    with pytest.raises(MeasurementError):
        bench.flip(stub_end(), 4e-12, 8, "nominal")


def test_search_flip_moves_toward_the_flip_either_way():
    for flip in (7.1e-12, -7.1e-12):
        low, high, _, _ = detector.search_flip(step_decision(flip), 0.0, 2e-12, 6)
        assert low <= flip < high and high - low == pytest.approx(4e-12 / 64)
    with pytest.raises(detector.NoFlipError):
        detector.search_flip(step_decision(11e-12), 0.0, 2e-12, 6, moves=2)


# free-running ring, the ring's falling edges and the window

def ring_waves(period=200e-12, first=50e-12, low=0.0, high=VDD):
    t = np.linspace(0, first + 7 * period, 20001)
    edges = first + period * np.arange(8)
    level = np.zeros_like(t)
    for rise in edges:
        level += np.clip((t - rise) / 10e-12 + 0.5, 0, 1) - np.clip((t - rise - period / 2) / 10e-12 + 0.5, 0, 1)
    return {"time": t, "v(fb)": low + (high - low) * level}


def test_ring_period_known_answer():
    period, swing = detector.ring_period(ring_waves(period=180e-12), VDD)
    assert period == pytest.approx(180e-12, abs=0.05e-12)
    assert swing == pytest.approx((0.0, VDD), abs=1e-3)


def test_ring_period_rejects_small_swing_few_edges_and_missing_node():
    with pytest.raises(MeasurementError):
        detector.ring_period(ring_waves(low=0.1, high=0.5), VDD)
    short = ring_waves()
    keep = short["time"] < 50e-12 + 4 * 200e-12
    with pytest.raises(MeasurementError):
        detector.ring_period({"time": short["time"][keep], "v(fb)": short["v(fb)"][keep]}, VDD)
    with pytest.raises(MeasurementError):
        detector.ring_period({"time": short["time"]}, VDD)


def n1_waves(falls, period=200e-12, stop=None):
    """n1 falling at the given times and rising half a period later, from a high start."""
    t = np.linspace(0, stop or falls[-1] + period, 40001)
    level = np.full_like(t, VDD)
    for fall in falls:
        level -= ramp(t, fall) - ramp(t, fall + period / 2)
    return t, level


def test_ring_advance_known_answer_and_sign():
    period = 190e-12
    own = 100e-12 + period * np.arange(8)
    for step in (4.2e-12, -2.5e-12):
        falls = np.where(np.arange(1, 9) >= detector.TEST_EDGE, own - step, own)
        assert detector.ring_advance(falls) == pytest.approx(step, abs=1e-16)


def test_ring_advance_takes_the_period_of_the_settled_edges():
    # a ring that ran 200 ps before the window and 190 ps after it, advanced by 3 ps at the window
    falls = np.r_[100e-12, 300e-12, 500e-12 - 3e-12 + 190e-12 * np.arange(6)]
    expected = 300e-12 + (7 - 2) * 190e-12 - falls[6]
    assert detector.ring_advance(falls) == pytest.approx(expected, abs=1e-16)


def test_ring_advance_rejects_short_or_garbled_edges():
    good = 100e-12 + 200e-12 * np.arange(8)
    with pytest.raises(MeasurementError):
        detector.ring_advance(good[:7])
    with pytest.raises(MeasurementError):
        detector.ring_advance(np.r_[good[:4], np.nan, good[5:]])
    with pytest.raises(MeasurementError):
        detector.ring_advance(good[::-1])


def test_ring_falls_count_from_the_release():
    falls = 90e-12 + 200e-12 * np.arange(9)
    t, n1 = n1_waves(falls)
    found = detector.ring_falls(t, n1, VDD)
    assert found == pytest.approx(falls, abs=0.05e-12)


def test_ring_falls_reject_a_stalled_ring_and_too_few_edges():
    falls = 90e-12 + 200e-12 * np.arange(9)
    stalled = np.r_[falls[:3], falls[3:] + 450e-12]
    t, n1 = n1_waves(stalled)
    with pytest.raises(MeasurementError):
        detector.ring_falls(t, n1, VDD)
    t, n1 = n1_waves(falls[:6])
    with pytest.raises(MeasurementError):
        detector.ring_falls(t, n1, VDD)


def test_ring_falls_follow_the_start_up_edges_of_a_restarted_run():
    falls = 90e-12 + 200e-12 * np.arange(9)
    t, n1 = n1_waves(falls)
    restart = 300e-12
    later = t >= restart
    found = detector.ring_falls(t[later], n1[later], VDD, before=falls[:2])
    assert found == pytest.approx(falls, abs=0.05e-12)
    # an edge counted twice or lost at the restart makes one cycle too short or too long
    with pytest.raises(MeasurementError):
        detector.ring_falls(t[later], n1[later], VDD, before=np.r_[falls[:2], 280e-12])
    with pytest.raises(MeasurementError):
        detector.ring_falls(t[later], n1[later], VDD, before=falls[:1])
    with pytest.raises(MeasurementError):
        detector.ring_falls(t[later], n1[later], VDD, before=falls[:3])


def test_restart_shift_known_answer_and_limit():
    falls = 90e-12 + 200e-12 * np.arange(9)
    restarted = falls + np.r_[np.zeros(4), 0.01e-12, -0.03e-12, 0.0, 0.02e-12, 0.5e-12]
    # the ninth edge lies beyond the eight compared
    assert detector.restart_shift(falls, restarted) == pytest.approx(0.03e-12)
    with pytest.raises(MeasurementError):
        detector.restart_shift(falls, falls + np.r_[np.zeros(6), 0.06e-12, 0.0, 0.0])
    with pytest.raises(MeasurementError):
        detector.restart_shift(falls, falls[:7])
    # a lost edge is not a pass
    with pytest.raises(MeasurementError):
        detector.restart_shift(falls, np.r_[np.nan, falls[1:]])


def window_waves(selb_fall=400e-12, sel_rise=405e-12, sel_fall=560e-12, tc_rise=330e-12):
    t = np.linspace(0, 900e-12, 9001)
    sel = ramp(t, sel_rise) - (ramp(t, sel_fall) if sel_fall else 0)
    selb = VDD - ramp(t, selb_fall, width=5e-12) + ramp(t, sel_fall - 8e-12 if sel_fall else 2e-9, width=5e-12)
    return t, {"v(sel)": sel, "v(selb)": selb, "v(tc)": ramp(t, tc_rise)}


def test_window_times_read_selb_first_then_sel():
    t, waves = window_waves()
    found = detector.window_times(t, waves, VDD, 480e-12)
    assert found["selb_fall"] == pytest.approx(400e-12, abs=0.05e-12)
    assert found["sel_rise"] == pytest.approx(405e-12, abs=0.05e-12)
    assert found["sel_fall"] == pytest.approx(560e-12, abs=0.05e-12)


def test_window_times_reject_sel_first_a_late_window_and_a_window_left_open():
    t, waves = window_waves(selb_fall=415e-12)
    with pytest.raises(MeasurementError):
        detector.window_times(t, waves, VDD, 480e-12)
    t, waves = window_waves()
    with pytest.raises(MeasurementError):
        detector.window_times(t, waves, VDD, 402e-12)
    t, waves = window_waves(sel_fall=None)
    with pytest.raises(MeasurementError):
        detector.window_times(t, waves, VDD, 480e-12)
    assert detector.window_times(t, waves, VDD, 480e-12, whole=False)["sel_fall"] is None


def test_window_times_reject_a_missing_tc_or_a_second_window():
    t, waves = window_waves()
    del waves["v(tc)"]
    with pytest.raises(MeasurementError):
        detector.window_times(t, waves, VDD, 480e-12)
    t, waves = window_waves()
    waves["v(sel)"] = waves["v(sel)"] + ramp(t, 700e-12) - ramp(t, 750e-12)
    with pytest.raises(MeasurementError):
        detector.window_times(t, waves, VDD, 480e-12)


SOLUTION_LOG = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        0.7
xretime.hold_b                        0.424129
n1                                    0.700169
vdd#branch                        -1.2e-05

Source  Current
"""


def test_initial_solution_gives_nodesets_but_the_skipped_nodes():
    lines = detector.initial_solution(SOLUTION_LOG, skip={"xretime.hold_b"})
    assert lines == ".nodeset v(vdd)=0.7 v(n1)=0.700169"


def test_initial_solution_rejects_a_log_without_it_or_with_a_garbled_level():
    with pytest.raises(MeasurementError):
        detector.initial_solution("Doing analysis\n")
    with pytest.raises(MeasurementError):
        detector.initial_solution(SOLUTION_LOG.replace("0.700169", "0.7o0169"))


def test_solution_levels_keep_order_and_leave_out_branches():
    assert detector.solution_levels(SOLUTION_LOG) == [("vdd", 0.7), ("xretime.hold_b", 0.424129), ("n1", 0.700169)]
    with pytest.raises(MeasurementError):
        detector.solution_levels("Doing analysis\n")


def write_state(folder, columns, stop):
    names = ["time"] + list(columns)
    rows = [[0.0] + [0.0] * len(columns), [stop] + list(columns.values())]
    (folder / "state0.txt").write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row)
                                                                       for row in rows) + "\n")


def test_state_levels_read_the_last_row(tmp_path):
    write_state(tmp_path, {"v(n1)": 0.6123, "v(xretime.hold_b)": 0.0041}, 310e-12)
    levels = detector.state_levels(tmp_path, ["n1", "xretime.hold_b"], 310e-12)
    assert levels == {"n1": pytest.approx(0.6123), "xretime.hold_b": pytest.approx(0.0041)}


def test_state_levels_reject_a_missing_node_file_or_stop(tmp_path):
    write_state(tmp_path, {"v(n1)": 0.6123}, 310e-12)
    with pytest.raises(MeasurementError):
        detector.state_levels(tmp_path, ["n1", "fb"], 310e-12)
    with pytest.raises(MeasurementError):
        detector.state_levels(tmp_path, ["n1"], 320e-12)
    with pytest.raises(MeasurementError):
        detector.state_levels(tmp_path, [], 310e-12)
    with pytest.raises(spice.SimulationError):
        detector.state_levels(tmp_path / "none", ["n1"], 310e-12)
    write_state(tmp_path, {"v(n1)": float("nan")}, 310e-12)
    with pytest.raises(MeasurementError):
        detector.state_levels(tmp_path, ["n1"], 310e-12)


def test_restarted_deck_starts_from_the_state_with_shifted_sources():
    corner = types.SimpleNamespace(header="h.spice", netlist="cells.spice", vdd=VDD)
    restart = detector.Restart(250e-12, {"n1": 0.61234567891, "xretime.hold_b": 0.7}, np.array([90e-12]))
    text = detector.deck(corner, 2, {"vn": 0.37, "vp": 0.28}, 1e-9, reference=300e-12, tc=(260e-12, 400e-12),
                         restart=restart)
    assert ".ic v(n1)=0.612345679 v(xretime.hold_b)=0.7" in text
    assert ".nodeset" not in text
    assert "Vring_sleep ring_sleep_source 0 0\n" in text
    assert "Vrefsource ref_source 0 PWL(0 0 5.000000e-11 0" in text
    assert "Vtcsource tc_source 0 PWL(0 0 1.000000e-11 0" in text
    assert "tran 1p 7.500000e-10 0" in text
    # the continuous deck releases the ring and starts from the idle levels
    whole = detector.deck(corner, 2, {"vn": 0.37, "vp": 0.28}, 1e-9, reference=300e-12, tc=(260e-12, 400e-12))
    assert "Vring_sleep ring_sleep_source 0 PWL(0 {vdd}" in whole and ".nodeset" in whole
    assert "tran 1p 1.000000e-09 0" in whole


def test_restarted_deck_rejects_a_source_before_the_restart_or_a_preset():
    corner = types.SimpleNamespace(header="h.spice", netlist="cells.spice", vdd=VDD)
    restart = detector.Restart(250e-12, {"n1": 0.6}, np.array([90e-12]))
    bias = {"vn": 0.37, "vp": 0.28}
    with pytest.raises(ValueError):
        detector.deck(corner, 2, bias, 1e-9, reference=260e-12, restart=restart)
    with pytest.raises(ValueError):
        detector.deck(corner, 2, bias, 1e-9, tc=(240e-12, 400e-12), restart=restart)
    with pytest.raises(ValueError):
        detector.deck(corner, 2, bias, 1e-9, reference=300e-12, preset="late", restart=restart)
    with pytest.raises(ValueError):
        detector.deck(corner, 2, bias, 200e-12, restart=restart)


def test_start_up_deck_writes_every_node_in_chunks():
    corner = types.SimpleNamespace(header="h.spice", netlist="cells.spice", vdd=VDD)
    nodes = [f"node{index}" for index in range(detector.STATE_CHUNK + 3)]
    text = detector.deck(corner, 2, {"vn": 0.37, "vp": 0.28}, 300e-12, state_nodes=nodes)
    lines = [line for line in text.splitlines() if line.startswith("wrdata state")]
    assert len(lines) == 2
    assert lines[0].startswith("wrdata state0.txt v(node0) v(node1)")
    assert lines[1] == "wrdata state1.txt " + " ".join(f"v({node})" for node in nodes[detector.STATE_CHUNK:])


def test_deck_opens_the_window_through_the_retime_block():
    corner = types.SimpleNamespace(header="h.spice", netlist="cells.spice", vdd=VDD)
    text = detector.deck(corner, 2, {"vn": 0.37, "vp": 0.28}, 1e-9, reference=300e-12, tc=(200e-12, 400e-12))
    assert "Xretime vdd 0 n1 tc ref_r inj_en rst sel selb miss retime" in text
    assert "Vselsource" not in text and "Vselbsource" not in text
    assert "Rtc tc_source tc" in text and "PWL(0 0 2.000000e-10 0 2.200000e-10 {vdd}" in text
    idle = detector.deck(corner, 2, {"vn": 0.37, "vp": 0.28}, 1e-9)
    assert "Vtcsource tc_source 0 0" in idle


# operating band ends

def test_frequency_guess_interpolates_between_codes_of_the_band():
    known = {(6, 0): 1.8e9, (6, 96): 3.0e9, (2, 96): 5.6e9, (7, 96): 2.4e9}
    assert detector.frequency_guess(known, 6, 90) == pytest.approx(0.9 * (1.8e9 + 1.2e9 * 90 / 96))
    # the nearest codes on either side, in either order
    for extra in ({(6, 92): 3.2e9, (6, 80): 2.0e9}, {(6, 80): 2.0e9, (6, 92): 3.2e9}):
        assert detector.frequency_guess({**known, **extra}, 6, 90) == pytest.approx(0.9 * (2.0e9 + 1.2e9 * 10 / 12))


def test_frequency_guess_falls_back_to_the_slowest_faster_band():
    for known in ({(0, 96): 7.4e9, (1, 96): 6.5e9, (3, 96): 4.1e9},
                  {(3, 96): 4.1e9, (1, 96): 6.5e9, (0, 96): 7.4e9}):
        # band 3 is slower and does not bound band 2 from below
        assert detector.frequency_guess(known, 2, 96) == pytest.approx(0.7 * 6.5e9)
    # codes of the band on one side only
    assert detector.frequency_guess({(2, 0): 3.6e9, (1, 96): 6.5e9}, 2, 60) == pytest.approx(0.7 * 3.6e9)
    assert detector.frequency_guess({}, 0, 96) == detector.FIRST_GUESS


def ring_model(top=7.5e9, ratio=1.17, span=0.3, curve=0.0):
    calls = []

    def frequency(band, code):
        calls.append((band, code))
        x = code / 127
        return top / ratio ** band * (1 - span + span * (x + curve * x * (1 - x)))
    return frequency, calls


def lowest_code(frequency, band, target):
    return min(code for code in range(128) if frequency(band, code) >= target)


def test_calibrated_setting_slowest_band_and_lowest_code():
    frequency, calls = ring_model()
    for target in (5.0e9, 3.0e9):
        band = max(b for b in range(8) if frequency(b, detector.TRIAL_CODE) > target)
        expected = (band, lowest_code(frequency, band, target))
        calls.clear()
        assert detector.calibrated_setting(frequency, target) == expected
        # a band search and a few codes, not a sweep
        assert len(calls) < 20


def test_calibrated_setting_curved_code_law_lands_at_or_above_target():
    frequency, _ = ring_model(curve=0.6)
    band, code = detector.calibrated_setting(frequency, 5.0e9)
    assert frequency(band, code) >= 5.0e9
    assert code - lowest_code(frequency, band, 5.0e9) in (0, 1, 2)


def test_calibrated_setting_uses_top_code_when_no_band_reaches_target_at_trial_code():
    frequency, _ = ring_model(top=5.1e9)
    band, code = detector.calibrated_setting(frequency, 5.05e9)
    assert band == 0 and code > detector.TRIAL_CODE and frequency(0, code) >= 5.05e9
    with pytest.raises(MeasurementError):
        detector.calibrated_setting(ring_model(top=4.9e9)[0], 5.0e9)


def test_calibrated_setting_rejects_ring_that_slows_with_code():
    with pytest.raises(MeasurementError):
        detector.calibrated_setting(ring_model(span=-0.3)[0], 5.0e9)


# DAC statistics over the same seeds

def stub_dac(monkeypatch, figures):
    module = types.ModuleType("stub_dac")
    module.__spec__ = importlib.machinery.ModuleSpec("stub_dac", None)
    calls = []

    def step_statistics(corner, seeds, folder):
        calls.append((corner, seeds, folder))
        return figures

    module.step_statistics = step_statistics
    monkeypatch.setitem(sys.modules, "stub_dac", module)
    return calls


def test_dac_statistics_calls_with_same_seeds(monkeypatch, tmp_path):
    calls = stub_dac(monkeypatch, {"sigma_lsb": 0.21, "worst_lsb": 0.43, "cpu_seconds": 130.0})
    figures = mismatch.dac_statistics("corner", range(20), tmp_path, module="stub_dac")
    assert figures == {"sigma_lsb": pytest.approx(0.21), "worst_lsb": pytest.approx(0.43),
                       "cpu_seconds": pytest.approx(130.0)}
    assert calls == [("corner", list(range(20)), tmp_path)]


def test_dac_statistics_missing_module_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.dac_statistics("corner", range(20), tmp_path, module="benches.no_such_dac_bench")


def test_dac_statistics_rejects_missing_or_bad_figures(monkeypatch, tmp_path):
    for figures in ({"sigma_lsb": 0.2}, {"sigma_lsb": 0.2, "worst_lsb": float("nan"), "cpu_seconds": 1.0},
                    None, {"sigma_lsb": "none", "worst_lsb": 0.4, "cpu_seconds": 1.0},
                    {"sigma_lsb": 0.2, "worst_lsb": 0.4}):
        stub_dac(monkeypatch, figures)
        with pytest.raises(MeasurementError):
            mismatch.dac_statistics("corner", range(20), tmp_path, module="stub_dac")


# starving bias from the operating point log

def test_bias_values_read_from_log():
    log = "Doing analysis\nv(vn) = 3.686000e-01\nv(vp) = 2.959000e-01\n"
    assert detector.bias_values(log, VDD) == {"vn": pytest.approx(0.3686), "vp": pytest.approx(0.2959)}


def test_bias_values_reject_missing_or_dead_bias():
    with pytest.raises(MeasurementError):
        detector.bias_values("v(vn) = 3.686000e-01\n", VDD)
    # a bias stuck in its zero-current state leaves vn at ground and vp at the supply
    with pytest.raises(MeasurementError):
        detector.bias_values("v(vn) = 1.0e-03\nv(vp) = 6.99e-01\n", VDD)


# measurements shared between threads

def test_cached_measures_each_key_once_and_passes_a_failure_on(tmp_path):
    bench = detector.Bench(types.SimpleNamespace(workdir=tmp_path, vdd=VDD), None)
    calls = []
    table = {}
    assert bench.cached(table, 3, lambda: calls.append(3) or 0.5) == 0.5
    assert bench.cached(table, 3, lambda: calls.append(3) or 0.9) == 0.5
    assert calls == [3]

    def fail():
        raise MeasurementError("no ring")

    with pytest.raises(MeasurementError):
        bench.cached(table, 4, fail)
    with pytest.raises(MeasurementError):
        bench.cached(table, 4, lambda: 1.0)
