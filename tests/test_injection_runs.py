import types

import numpy as np
import pytest

from model import injection_runs, noise_budget, phase_noise
from sim import detector
from sim.measure import MeasurementError, return_map_slope

VDD = 0.7
RING_PERIOD = 200e-12
REFERENCE_PERIOD = 4e-9
F0 = 5e9


def stepped_errors(settled, first, ratio, count=4):
    return settled + first * ratio ** np.arange(count)


@pytest.mark.parametrize("ratio", [-0.28, -0.474, 0.35])
@pytest.mark.parametrize("settled", [-1.5e-12, 2e-12])
def test_slope_and_beta_of_a_geometric_error_sequence(ratio, settled):
    errors = stepped_errors(settled, -20e-12, ratio)
    slope = return_map_slope(errors, settled)
    assert slope == pytest.approx(ratio, rel=1e-9)
    assert injection_runs.injection_beta(slope) == pytest.approx(1 - ratio, rel=1e-9)


def test_beta_of_an_alternating_error_exceeds_one():
    # the loop bench's tt slope: the injection overshoots, and the error left changes sign
    assert injection_runs.injection_beta(-0.280) == pytest.approx(1.280)
    assert injection_runs.injection_beta(0.280) == pytest.approx(0.720)
    assert injection_runs.injection_beta(0.0) == 1.0


@pytest.mark.parametrize("slope", [1.0, -1.0, 1.5, float("nan"), float("inf")])
def test_beta_rejects_a_map_that_does_not_pull_in(slope):
    with pytest.raises(MeasurementError):
        injection_runs.injection_beta(slope)


def test_settled_error_is_the_mean_of_the_held_run_over_the_map():
    held = [0.3e-12, -9.3e-12, -1.8e-12, -1.2e-12, 0.9e-12, 2.0e-12, 3.0e-12, 4.0e-12, 5.0e-12]
    settled, rise = injection_runs.settled_error(held)
    assert settled == pytest.approx(3.5e-12)
    assert rise == pytest.approx(3.0e-12)


@pytest.mark.parametrize("held", [[0.0] * 8, [0.0] * 5 + [1e-12, float("nan"), 0.0, 0.0], []])
def test_settled_error_rejects_a_short_or_garbled_run(held):
    with pytest.raises(MeasurementError):
        injection_runs.settled_error(held)


@pytest.mark.parametrize("ratio", [-0.28, 0.4])
def test_step_deviations_remove_a_drifting_baseline(ratio):
    held = 1e-12 * np.arange(9.0) - 3e-12
    response = -20e-12 * ratio ** np.arange(4)
    stepped = held.copy()
    stepped[5:] += response
    deviations = injection_runs.step_deviations(stepped, held)
    assert deviations == pytest.approx(response, abs=1e-18)
    assert return_map_slope(deviations, 0.0) == pytest.approx(ratio, rel=1e-9)


def test_step_deviations_reject_a_wrong_step_runs_that_part_early_or_garbled_runs():
    held = np.zeros(9)
    stepped = held.copy()
    stepped[5:] = [20e-12, -5e-12, 1e-12, 0.0]
    with pytest.raises(MeasurementError):
        injection_runs.step_deviations(stepped, held)
    stepped[5] = -20e-12
    stepped[2] = 1e-12
    with pytest.raises(MeasurementError):
        injection_runs.step_deviations(stepped, held)
    stepped[2] = 0.0
    assert injection_runs.step_deviations(stepped, held)[0] == pytest.approx(-20e-12)
    with pytest.raises(MeasurementError):
        injection_runs.step_deviations(stepped[:8], held[:8])
    stepped[7] = float("nan")
    with pytest.raises(MeasurementError):
        injection_runs.step_deviations(stepped, held)


def test_first_move_toward_lock_has_the_error_s_sign_and_scale():
    # 0.38 % a code moves the 20th edge by 15.2 ps, so a ring 7.6 ps early needs half a code less
    assert injection_runs.first_move(-7.6e-12, 0.0038) == pytest.approx(-0.5)
    assert injection_runs.first_move(15.2e-12, 0.0038) == pytest.approx(1.0)
    for gain, settled in ((0.0, 1e-12), (-0.003, 1e-12), (0.003, float("nan"))):
        with pytest.raises(MeasurementError):
            injection_runs.first_move(settled, gain)


def test_lock_code_on_the_line_through_the_two_runs_nearest_zero():
    # 13 ps a code, zero at 58.6
    points = [(57.0, 20.8e-12), (59.0, -5.2e-12), (60.0, -18.2e-12)]
    assert injection_runs.lock_code(points) == pytest.approx(58.6)
    assert injection_runs.lock_code(list(reversed(points))) == pytest.approx(58.6)


@pytest.mark.parametrize("points", [[(58.0, -5e-12), (59.0, 8e-12)], [(58.0, 1e-12)],
                                    [(58.0, 1e-12), (58.0, -1e-12)], [(58.0, float("nan")), (59.0, -1e-12)]])
def test_lock_code_rejects_a_rising_error_or_too_few_runs(points):
    with pytest.raises(MeasurementError):
        injection_runs.lock_code(points)


def test_interpolated_bias_between_two_codes():
    low, high = {"vn": 0.40, "vp": 0.30}, {"vn": 0.42, "vp": 0.27}
    bias = injection_runs.interpolated_bias(low, high, 0.25)
    assert bias == pytest.approx({"vn": 0.405, "vp": 0.2925})
    with pytest.raises(ValueError):
        injection_runs.interpolated_bias(low, high, 1.5)


def an_end():
    end = detector.End("injection", 2, 59, F0, {"vn": 0.4, "vp": 0.3})
    end.test, end.reference_delay, end.tc = 500e-12, 60e-12, (180e-12, 400e-12)
    return end


def test_pulse_trains_step_the_reference_and_move_tc_one_injection_later():
    references, tcs = injection_runs.pulse_trains(an_end(), 6, step_injection=3, step=20e-12)
    rises = np.array([rise for rise, _ in references])
    assert rises - (440e-12 + np.arange(6) * REFERENCE_PERIOD) == pytest.approx([0, 0, 0, 20e-12, 20e-12, 20e-12],
                                                                                abs=1e-18)
    starts = np.array([start for start, _ in tcs])
    assert starts - (180e-12 + np.arange(6) * REFERENCE_PERIOD) == pytest.approx([0, 0, 0, 0, 20e-12, 20e-12],
                                                                                 abs=1e-18)
    assert all(width == pytest.approx(REFERENCE_PERIOD / 2) for _, width in references)
    unstepped, _ = injection_runs.pulse_trains(an_end(), 3)
    assert [rise for rise, _ in unstepped] == pytest.approx(rises[:3])


def square(t, rises, width):
    v = np.zeros_like(t)
    for rise in rises:
        v += VDD * np.clip((t - rise) / 10e-12 + 0.5, 0, 1) * np.clip((rise + width - t) / 10e-12 + 0.5, 0, 1)
    return v


def waves_with_errors(errors, select_lead=40e-12, end=None):
    """ref_g once a reference period from the test edge, fb every ring period with its Nth edge moved by the
    given error, and sel rising select_lead before each ref_g edge."""
    end = end or an_end()
    t = np.arange(0, end.test + len(errors) * REFERENCE_PERIOD, 1e-12)
    references = end.test + np.arange(len(errors)) * REFERENCE_PERIOD
    own = []
    for k, reference in enumerate(references):
        own += list(reference + errors[k] + np.arange(-19, 1) * RING_PERIOD)
    own = [rise for rise in own if rise > 0]
    return {"time": t, "v(ref_g)": square(t, references, REFERENCE_PERIOD / 2), "v(fb)": square(t, own, 100e-12),
            "v(sel)": square(t, references - select_lead, 60e-12), "v(n1)": np.zeros_like(t)}


def test_injected_errors_are_own_fb_edge_less_ref_g():
    errors = [0.0, -12e-12, 5e-12, -3e-12]
    found, margins = injection_runs.injected_errors(waves_with_errors(errors), VDD, an_end(), len(errors))
    assert found == pytest.approx(errors, abs=0.05e-12)
    assert margins == pytest.approx(np.full(4, 40e-12), abs=0.05e-12)


def test_injected_errors_reject_a_select_timed_edge_a_lost_injection_or_a_missing_wave():
    errors = [0.0, -12e-12, 5e-12, -3e-12]
    with pytest.raises(MeasurementError):
        injection_runs.injected_errors(waves_with_errors(errors, select_lead=-10e-12), VDD, an_end(), 4)
    with pytest.raises(MeasurementError):
        injection_runs.injected_errors(waves_with_errors(errors), VDD, an_end(), 5)
    waves = waves_with_errors(errors)
    del waves["v(sel)"]
    with pytest.raises(MeasurementError):
        injection_runs.injected_errors(waves, VDD, an_end(), 4)


def test_injection_gain_at_beta_one_and_at_a_measured_beta():
    reference = F0 / 20
    frequency = np.array([1.0, reference / 4, reference / 2])
    assert phase_noise.injection_gain(frequency, 20, F0, 1.0) == pytest.approx(np.ones(3))
    gain = phase_noise.injection_gain(frequency, 20, F0, 1.28)
    # at DC the injection holds the ring to the reference, at half the reference rate z^-1 = -1 and at a quarter
    # z^-1 = -j
    assert gain[0] == pytest.approx(1.0, abs=1e-6)
    assert gain[2] == pytest.approx(1.28 / 0.72)
    assert gain[1] == pytest.approx(1.28 / (1 - 0.28j))
    assert phase_noise.injection_gain(frequency, 20, F0, 0.72)[2] == pytest.approx(0.72 / 1.28)


def an_analysis(folder):
    edge = {"reference path": (1e-26, 0.0), "mux": (4e-27, 0.0), "detector": (1e-28, 0.0)}
    return {"corner": "tt", "folder": folder, "point": None, "frequency": F0, "parameters": {},
            "white": 1e-26, "flicker": 0.0, "flicker_at": 1e6, "exponent": 1.0,
            "bias_frequency": np.geomspace(1e4, 1e10, 10), "bias_density": np.full(10, 1e-6),
            "per_edge": edge, "edge_exponent": 1.0}


def test_budget_shaping_takes_the_given_beta_and_bandwidth(tmp_path):
    analysis = an_analysis(tmp_path)
    outright = noise_budget.shape(analysis)
    measured = noise_budget.shape(analysis, bandwidth=1.564e6, beta=1.28, bandwidth_source="measured",
                                  beta_source="measured")
    assert outright["beta"] == 1.0 and outright["bandwidth"] == 5e6
    assert measured["beta"] == 1.28 and measured["bandwidth"] == 1.564e6
    # the reference path's share follows |G P_N / N|^2 of a white sequence
    grid = noise_budget.GRID
    white = 2 * 1e-26 / noise_budget.REFERENCE_HZ
    for result, beta in ((outright, 1.0), (measured, 1.28)):
        expected = phase_noise.rms_jitter(grid, phase_noise.injected_edge(grid, lambda f: np.full_like(f, white), 20,
                                                                          F0, beta), *noise_budget.BAND)
        assert result["jitter"]["reference path"] == pytest.approx(expected, rel=1e-9)
    # overshooting injection passes more of the reference near half the reference rate, and a lower bandwidth
    # passes less of the detector's noise
    assert measured["jitter"]["reference path"] > 1.2 * outright["jitter"]["reference path"]
    assert measured["jitter"]["detector"] < outright["jitter"]["detector"]


@pytest.mark.parametrize("bandwidth, beta", [(0.0, 1.0), (-1e6, 1.0), (float("nan"), 1.0), (1e6, 0.0), (1e6, 2.0),
                                             (1e6, float("nan")), (1e6, -0.3)])
def test_budget_shaping_rejects_a_garbled_bandwidth_or_beta(tmp_path, bandwidth, beta):
    with pytest.raises(MeasurementError):
        noise_budget.shape(an_analysis(tmp_path), bandwidth=bandwidth, beta=beta)


def test_report_names_the_source_of_beta_and_bandwidth(tmp_path, capsys):
    result = noise_budget.shape(an_analysis(tmp_path), bandwidth=1.564e6, beta=1.28,
                                bandwidth_source="the model bench's jitter transfer",
                                beta_source="the injected ring's return map")
    noise_budget.report(result)
    text = capsys.readouterr().err
    assert "beta = 1.280 of the error at the injected edge (the injected ring's return map)" in text
    assert "up to 1.564 MHz (the model bench's jitter transfer)" in text


class FakeBench:
    def frequency(self, band, code):
        return 5e9 * (1 + 0.004 * (code - 59))

    def free_end(self, name, band, code):
        return an_end(), "", None, None

    def cpu_minutes(self):
        return 1.0


def fake_runs(settled_at, stepped_fails):
    """Runs whose error without the step averages settled_at(code) over the map, and whose stepped run at the
    codes in stepped_fails cannot be read."""
    class Runs:
        def __init__(self, corner, folder, sink, slots=None):
            self.bench = FakeBench()
            self.end = None
            self.count = 0
            self.codes = []

        def pair(self, code):
            self.codes.append(code)
            self.count += 2
            held = np.full(9, settled_at(code))
            if any(abs(code - failing) < 1e-9 for failing in stepped_fails):
                return MeasurementError("ring cycles between injections [20, 19], against 20"), (held, None)
            stepped = held.copy()
            stepped[5:] += -20e-12 * (-0.3) ** np.arange(4)
            return (stepped, np.full(9, 30e-12)), (held, None)
    return Runs


def test_search_goes_past_an_unreadable_stepped_run_away_from_lock(monkeypatch):
    # 15 ps late at the free ring's code, 12 ps a code, so lock lies 1.25 codes above
    settled_at = lambda code: 15e-12 - 12e-12 * (code - 59)
    monkeypatch.setattr(injection_runs.detector, "calibrated_setting", lambda frequency, target: (4, 59))
    monkeypatch.setattr(injection_runs, "Runs", fake_runs(settled_at, [59.0]))
    result = injection_runs.measure_injection(types.SimpleNamespace(), "folder", lambda text: None)
    assert abs(result["lock_code"] - 60.25) < 0.2
    assert abs(result["settled_error_ps"]) <= 2
    assert result["return_map_slope"] == pytest.approx(-0.3, rel=1e-9)
    assert result["injection_beta"] == pytest.approx(1.3, rel=1e-9)


def test_search_fails_on_an_unreadable_stepped_run_at_lock_or_no_lock(monkeypatch):
    monkeypatch.setattr(injection_runs.detector, "calibrated_setting", lambda frequency, target: (4, 59))
    monkeypatch.setattr(injection_runs, "Runs", fake_runs(lambda code: 0.5e-12, [59.0]))
    with pytest.raises(MeasurementError):
        injection_runs.measure_injection(types.SimpleNamespace(), "folder", lambda text: None)
    # an error that rises with the code stops the search
    monkeypatch.setattr(injection_runs, "Runs", fake_runs(lambda code: 15e-12 + 1e-15 * code, []))
    with pytest.raises(MeasurementError):
        injection_runs.measure_injection(types.SimpleNamespace(), "folder", lambda text: None)
