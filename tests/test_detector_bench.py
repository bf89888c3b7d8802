import importlib.machinery
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from benches import mismatch
from sim import spice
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
    ] + stage3


# one run's waveforms

def ramp(t, when, rising=True, width=10e-12):
    level = np.clip((t - when) / width + 0.5, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def timeline(preset="late"):
    # test edge at 400 ps, reference path of 50 ps, so the reference source rises at 350 ps
    return mismatch.Timeline(400e-12, 50e-12, 100e-12, 0.0, 80e-12, preset=preset)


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


def test_measure_run_reads_pin_slopes():
    result = mismatch.measure_run(waves(), timeline(), VDD)
    assert result["fb_slope"] == pytest.approx(VDD / 10e-12, rel=0.01)
    assert result["ref_slope"] == pytest.approx(VDD / 20e-12, rel=0.01)


def test_measure_run_rejects_garbled_waveform():
    data = waves()
    data["v(fb)"] = data["v(fb)"][:-10]
    with pytest.raises(MeasurementError):
        mismatch.measure_run(data, timeline(), VDD)
    data = waves()
    data["v(ref_g)"][3000] = np.nan
    with pytest.raises(MeasurementError):
        mismatch.measure_run(data, timeline(), VDD)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(fb) v(ref_g)\n0 0 0\n1e-12 0.1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "missing.txt")


def test_timeline_places_reference_and_stop():
    line = mismatch.Timeline(400e-12, 50e-12, 100e-12, 3e-12, 80e-12)
    assert line.reference == pytest.approx(347e-12)
    assert line.stop == pytest.approx(580e-12)
    late_reference = mismatch.Timeline(400e-12, 50e-12, 100e-12, -5e-12, 80e-12)
    assert late_reference.reference == pytest.approx(355e-12)
    assert late_reference.stop == pytest.approx(585e-12)
    with pytest.raises(ValueError):
        mismatch.Timeline(60e-12, 50e-12, 100e-12, 0.0, 80e-12)



# flip search on a ring whose fb edge moves when the window opens

RING_N1_FALL = 500e-12
RING_N1_RISE = 300e-12
INJECTION_DELAY = 1e-12


def stub_bench(tmp_path, flip_pin_skew, window_shift, n1_rise=RING_N1_RISE):
    """A bench whose window runs move the pin skew by window_shift, deciding early below flip_pin_skew.
    The injected n1 edge follows the reference pin, so the offset is flip_pin_skew less INJECTION_DELAY."""
    bench = mismatch.Bench(types.SimpleNamespace(workdir=tmp_path, vdd=VDD), None)
    calls = []

    def run(end, skew, offsets=None, settle=None, select=None, preset=None):
        calls.append((skew, select))
        pin = skew + (window_shift if select is not None else 0.0)
        n1_fall = RING_N1_FALL if select is None else RING_N1_FALL - pin + INJECTION_DELAY
        return {"early": pin < flip_pin_skew, "n1_rise": n1_rise, "n1_fall": n1_fall, "pin_skew": pin,
                "fb_slope": 15e9, "ref_slope": 30e9}

    bench.run = run
    return bench, calls


@pytest.mark.parametrize("window_shift", [13e-12, -13e-12])
def test_flip_found_where_the_window_run_puts_the_pins(tmp_path, window_shift):
    bench, calls = stub_bench(tmp_path, -3e-12, window_shift)
    end = mismatch.End("slow", 3, 47, 3e9, {})
    found = bench.flip(end, 4e-12, 8)
    assert found["skew"] == pytest.approx(-3e-12 - window_shift, abs=0.04e-12)
    assert found["pin_skew"] == pytest.approx(-3e-12, abs=0.04e-12)
    assert found["offset"] == pytest.approx(-3e-12 - INJECTION_DELAY, abs=0.04e-12)
    assert found["select"] == pytest.approx(RING_N1_RISE + mismatch.SELECT_DELAY)
    # the closed run, the placing window run and one bisection, no widening
    assert len(calls) <= 2 + 8 + 2
    assert calls[0][1] is None and calls[1][1] == pytest.approx(RING_N1_RISE + mismatch.SELECT_DELAY)


def test_flip_centres_on_the_requested_pin_skew(tmp_path):
    bench, _ = stub_bench(tmp_path, 5e-12, 13e-12)
    found = bench.flip(mismatch.End("fast", 2, 82, 5e9, {}), 2e-12, 8, pin_skew=4.5e-12)
    assert found["pin_skew"] == pytest.approx(5e-12, abs=0.02e-12)


def test_flip_rejects_missing_n1_rise_and_flip_beyond_the_widened_window(tmp_path):
    end = mismatch.End("slow", 3, 47, 3e9, {})
    bench, _ = stub_bench(tmp_path, -3e-12, 13e-12, n1_rise=None)
    with pytest.raises(MeasurementError):
        bench.flip(end, 4e-12, 8)
    # a flip that moves with the skew under test leaves no window that holds it
    bench, calls = stub_bench(tmp_path, -3e-12, 13e-12)
    original = bench.run
    bench.run = lambda end, skew, **keys: dict(original(end, skew, **keys), early=keys.get("select") is None)
    with pytest.raises(mismatch.NoFlipError):
        bench.flip(end, 4e-12, 8)


# free-running ring and calibration run

def ring_waves(period=200e-12, first=50e-12, low=0.0, high=VDD):
    t = np.linspace(0, first + 7 * period, 20001)
    edges = first + period * np.arange(8)
    level = np.zeros_like(t)
    for rise in edges:
        level += np.clip((t - rise) / 10e-12 + 0.5, 0, 1) - np.clip((t - rise - period / 2) / 10e-12 + 0.5, 0, 1)
    return {"time": t, "v(fb)": low + (high - low) * level}


def test_ring_period_known_answer():
    period, swing = mismatch.ring_period(ring_waves(period=180e-12), VDD)
    assert period == pytest.approx(180e-12, abs=0.05e-12)
    assert swing == pytest.approx((0.0, VDD), abs=1e-3)


def test_ring_period_rejects_small_swing_few_edges_and_missing_node():
    with pytest.raises(MeasurementError):
        mismatch.ring_period(ring_waves(low=0.1, high=0.5), VDD)
    short = ring_waves()
    keep = short["time"] < 50e-12 + 4 * 200e-12
    with pytest.raises(MeasurementError):
        mismatch.ring_period({"time": short["time"][keep], "v(fb)": short["v(fb)"][keep]}, VDD)
    with pytest.raises(MeasurementError):
        mismatch.ring_period({"time": short["time"]}, VDD)


def test_calibrate_run_reads_test_edge_and_reference_path():
    line = mismatch.Timeline(600e-12, 0.0, 100e-12, 0.0, 80e-12)
    data = ring_waves(period=200e-12, first=50e-12)
    t = data["time"]
    data = {"time": t, "v(fb)": data["v(fb)"], "v(ref_g)": ramp(t, 640e-12)}
    test, delay = mismatch.calibrate_run(data, line, VDD)
    assert test == pytest.approx(50e-12 + (mismatch.TEST_EDGE - 1) * 200e-12, abs=0.05e-12)
    assert delay == pytest.approx(40e-12, abs=0.05e-12)
    with pytest.raises(MeasurementError):
        mismatch.calibrate_run({"time": t, "v(fb)": np.zeros_like(t), "v(ref_g)": data["v(ref_g)"]}, line, VDD)
    with pytest.raises(MeasurementError):
        mismatch.calibrate_run({"time": t, "v(fb)": data["v(fb)"]}, line, VDD)


# operating band ends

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
        band = max(b for b in range(8) if frequency(b, mismatch.TRIAL_CODE) > target)
        expected = (band, lowest_code(frequency, band, target))
        calls.clear()
        assert mismatch.calibrated_setting(frequency, target) == expected
        # a band search and a few codes, not a sweep
        assert len(calls) < 20


def test_calibrated_setting_curved_code_law_lands_at_or_above_target():
    frequency, _ = ring_model(curve=0.6)
    band, code = mismatch.calibrated_setting(frequency, 5.0e9)
    assert frequency(band, code) >= 5.0e9
    assert code - lowest_code(frequency, band, 5.0e9) in (0, 1, 2)


def test_calibrated_setting_uses_top_code_when_no_band_reaches_target_at_trial_code():
    frequency, _ = ring_model(top=5.1e9)
    band, code = mismatch.calibrated_setting(frequency, 5.05e9)
    assert band == 0 and code > mismatch.TRIAL_CODE and frequency(0, code) >= 5.05e9
    with pytest.raises(MeasurementError):
        mismatch.calibrated_setting(ring_model(top=4.9e9)[0], 5.0e9)


def test_calibrated_setting_rejects_ring_that_slows_with_code():
    with pytest.raises(MeasurementError):
        mismatch.calibrated_setting(ring_model(span=-0.3)[0], 5.0e9)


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
    calls = stub_dac(monkeypatch, {"sigma_lsb": 0.21, "worst_lsb": 0.43})
    figures = mismatch.dac_statistics("corner", range(20), tmp_path, module="stub_dac")
    assert figures == {"sigma_lsb": pytest.approx(0.21), "worst_lsb": pytest.approx(0.43)}
    assert calls == [("corner", list(range(20)), tmp_path)]


def test_dac_statistics_missing_module_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.dac_statistics("corner", range(20), tmp_path, module="benches.no_such_dac_bench")


def test_dac_statistics_rejects_missing_or_bad_figures(monkeypatch, tmp_path):
    for figures in ({"sigma_lsb": 0.2}, {"sigma_lsb": 0.2, "worst_lsb": float("nan")}, None,
                    {"sigma_lsb": "none", "worst_lsb": 0.4}):
        stub_dac(monkeypatch, figures)
        with pytest.raises(MeasurementError):
            mismatch.dac_statistics("corner", range(20), tmp_path, module="stub_dac")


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
