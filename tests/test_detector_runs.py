import math
import types
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from model import detector_runs
from sim import spice
from sim.detector import CLEAR_SKEW, End
from sim.measure import MeasurementError

VDD = 0.7
EXCESS = detector_runs.APERTURE_EXCESS


def log_law(far_delay, tau, far=CLEAR_SKEW):
    """Delay of a regenerating latch against the distance from the flip, far_delay at far."""
    return lambda distance: far_delay + tau * math.log(far / distance)


def expected_edge(tau, far=CLEAR_SKEW):
    return far * math.exp(-EXCESS / tau)


# aperture edge

def law_inside(law, threshold, flip_distance=0.0, pin_shift=0.5e-12):
    """inside_at for one side of a detector whose true flip lies flip_distance beyond the estimate."""
    calls = []

    def inside_at(distance):
        calls.append(distance)
        beyond = distance - flip_distance
        return beyond <= 0 or law(beyond) > threshold, pin_shift - distance

    return inside_at, calls


@pytest.mark.parametrize("tau", [3e-12, 5e-12])
def test_edge_found_where_the_delay_exceeds_the_far_one_by_the_excess(tau):
    inside_at, calls = law_inside(log_law(30e-12, tau), 30e-12 + EXCESS)
    distance, pin, span, bound = detector_runs.edge_distance(inside_at, 1e-15, CLEAR_SKEW)
    assert not bound
    assert distance == pytest.approx(expected_edge(tau), rel=0.002)
    assert pin == pytest.approx(0.5e-12 - expected_edge(tau), abs=0.002 * expected_edge(tau))
    assert 0 < span < 0.005 * expected_edge(tau)
    assert len(calls) == 1 + detector_runs.APERTURE_STEPS


def test_edge_counts_from_the_estimate_when_the_flip_lies_beyond_it():
    # the far run stands CLEAR_SKEW from the estimate, so the threshold follows the law there
    law = log_law(30e-12, 1e-12)
    inside_at, _ = law_inside(law, law(CLEAR_SKEW - 0.03e-12) + EXCESS, flip_distance=0.03e-12)
    distance, _, _, bound = detector_runs.edge_distance(inside_at, 1e-15, CLEAR_SKEW)
    assert not bound
    assert distance == pytest.approx(0.03e-12 + expected_edge(1e-12), rel=0.002)


def test_edge_nearer_than_the_inner_distance_is_a_bound():
    inside_at, _ = law_inside(log_law(30e-12, 0.5e-12), 30e-12 + EXCESS)
    distance, pin, span, bound = detector_runs.edge_distance(inside_at, 1e-15, CLEAR_SKEW)
    assert bound and span > 0
    assert distance == pytest.approx(1e-15)
    assert pin == pytest.approx(0.5e-12 - 1e-15)


def test_edge_needs_the_far_run_outside_and_a_pin_skew_at_every_run():
    with pytest.raises(MeasurementError):
        detector_runs.edge_distance(lambda d: (True, 0.0), 1e-15, CLEAR_SKEW)
    with pytest.raises(MeasurementError):
        detector_runs.edge_distance(lambda d: (d < 0.1e-12, float("nan")), 1e-15, CLEAR_SKEW)
    with pytest.raises(ValueError):
        detector_runs.edge_distance(lambda d: (d < 0.1e-12, 0.0), CLEAR_SKEW, 1e-15)


def test_inside_the_aperture_by_a_slow_decision_or_one_of_the_other_side():
    slow, fast = {"early": True, "resolve_time": 45e-12}, {"early": True, "resolve_time": 35e-12}
    assert detector_runs.inside_aperture("early", slow, 40e-12)
    assert not detector_runs.inside_aperture("early", fast, 40e-12)
    assert detector_runs.inside_aperture("early", {"early": False, "resolve_time": None}, 40e-12)
    assert not detector_runs.inside_aperture("late", {"early": False, "resolve_time": 35e-12}, 40e-12)
    assert detector_runs.inside_aperture("late", {"early": True, "resolve_time": None}, 40e-12)
    with pytest.raises(MeasurementError):
        detector_runs.inside_aperture("early", {"early": True, "resolve_time": None}, 40e-12)
    with pytest.raises(MeasurementError):
        detector_runs.inside_aperture("late", {"early": False, "resolve_time": float("nan")}, 40e-12)


def test_aperture_width_needs_the_early_edge_below_the_late_one():
    assert detector_runs.aperture_width(-0.3e-12, 1.1e-12) == pytest.approx(1.4e-12)
    with pytest.raises(MeasurementError):
        detector_runs.aperture_width(1.1e-12, -0.3e-12)
    with pytest.raises(MeasurementError):
        detector_runs.aperture_width(float("nan"), 1.1e-12)


# select margin

def square_waves(period=200e-12, delay=70e-12, cycles=9, step=1e-12):
    """n1 rising at the start of each period after the release, and fb the same wave delay later."""
    t = np.arange(0.0, (cycles + 1) * period, step)

    def wave(shift):
        phase = np.mod(t - 20e-12 - shift, period)
        return np.where((t > 20e-12 + shift) & (phase < period / 2), VDD, 0.0)

    return {"time": t, "v(n1)": wave(0.0), "v(fb)": wave(delay)}


def test_free_pair_delay_is_rising_n1_to_rising_fb():
    assert detector_runs.free_pair_delay(square_waves(), VDD) == pytest.approx(70e-12, abs=1e-12)
    assert detector_runs.free_pair_delay(square_waves(delay=35e-12), VDD) == pytest.approx(35e-12, abs=1e-12)


def test_free_pair_delay_needs_both_nodes_and_enough_cycles():
    waves = square_waves()
    with pytest.raises(MeasurementError):
        detector_runs.free_pair_delay({"time": waves["time"], "v(n1)": waves["v(n1)"]}, VDD)
    with pytest.raises(MeasurementError):
        detector_runs.free_pair_delay(square_waves(cycles=3), VDD)


def test_select_margin_is_the_pair_less_the_select_delay():
    assert detector_runs.select_margin(70e-12, 1.0e-10, 1.35e-10) == pytest.approx(35e-12)
    assert detector_runs.select_margin(70e-12, 1.0e-10, 1.6e-10) == pytest.approx(10e-12)
    with pytest.raises(MeasurementError):
        detector_runs.select_margin(70e-12, 1.4e-10, 1.35e-10)
    with pytest.raises(MeasurementError):
        detector_runs.select_margin(70e-12, None, 1.35e-10)
    with pytest.raises(MeasurementError):
        detector_runs.select_margin(float("nan"), 1.0e-10, 1.35e-10)


# the four figures from stub runs

FLIP = -1.2e-12
PIN_SHIFT = 0.5e-12


def stub_runs(tmp_path, offset, taus, far_delays, wrong_side=None, estimate=FLIP + 0.01e-12):
    """Runs whose detector flips at FLIP in source skew, puts the pins PIN_SHIFT later, and resolves by a log law
    on each side; the flip leaves the given phase step. wrong_side makes the far run of that side decide the
    other way."""
    runs = detector_runs.DetectorRuns(types.SimpleNamespace(workdir=tmp_path, vdd=VDD), tmp_path, lambda text: None)
    laws = {side: log_law(far_delays[side], taus[side]) for side in ("early", "late")}

    def run(end, skew, folder, offsets=None, settle=None, preset=None, whole=False, restart=None):
        early = skew < FLIP
        side = "early" if early else "late"
        if side == wrong_side and abs(skew - FLIP) > 5e-12:
            early = not early
        resolve = laws[side](abs(skew - FLIP)) if early != (preset == "early") else None
        return {"early": early, "pin_skew": skew + PIN_SHIFT, "resolve_time": resolve}

    runs.operating_point = lambda name, target: End(name, 2, 57, 5.02e9, {})
    runs.flip = lambda end, span, steps, tag: {"skew": estimate, "offset": offset, "pin_skew": FLIP + PIN_SHIFT,
                                               "resolution": 0.0625e-12, "window": (0.9e-10, 1.35e-10, 2e-10),
                                               "n1_rise": 1.0e-10}
    runs.preset_start = lambda end, preset: preset
    runs.free_pair = lambda end: 70e-12
    runs.run = run
    return runs


def figures(runs):
    with ThreadPoolExecutor(2) as pool:
        return runs.figures(pool)


@pytest.mark.parametrize("offset", [2.5e-12, -2.5e-12])
def test_figures_keep_the_phase_step_and_its_sign(tmp_path, offset):
    found = figures(stub_runs(tmp_path, offset, {"early": 3e-12, "late": 5e-12},
                              {"early": 30e-12, "late": 36e-12}))
    assert set(found) == set(detector_runs.FIGURES) | {"aperture_bound"}
    assert not found["aperture_bound"]
    assert found["detector_offset_ps"] == pytest.approx(offset * 1e12)
    assert found["select_margin_ps"] == pytest.approx(35.0)


@pytest.mark.parametrize("taus, far_delays", [
    ({"early": 3e-12, "late": 5e-12}, {"early": 30e-12, "late": 36e-12}),
    ({"early": 5e-12, "late": 3e-12}, {"early": 36e-12, "late": 30e-12}),
])
def test_figures_take_the_delay_from_the_early_side_and_the_aperture_from_both(tmp_path, taus, far_delays):
    found = figures(stub_runs(tmp_path, 1e-12, taus, far_delays))
    assert found["detector_delay_ps"] == pytest.approx(far_delays["early"] * 1e12, abs=0.05)
    width = expected_edge(taus["early"]) + expected_edge(taus["late"])
    assert found["detector_aperture_ps"] == pytest.approx(width * 1e12, rel=0.01)


def test_figures_say_when_the_aperture_is_a_bound(tmp_path):
    # the late side's search starts on the flip itself, and its edge lies nearer than APERTURE_INNER
    found = figures(stub_runs(tmp_path, 1e-12, {"early": 3e-12, "late": 0.3e-12}, {"early": 30e-12, "late": 36e-12},
                              estimate=FLIP + 0.03125e-12))
    assert found["aperture_bound"]


def test_figures_fail_on_a_decision_on_the_wrong_side(tmp_path):
    runs = stub_runs(tmp_path, 1e-12, {"early": 3e-12, "late": 3e-12}, {"early": 30e-12, "late": 30e-12},
                     wrong_side="late")
    with pytest.raises(MeasurementError):
        figures(runs)


def test_free_pair_fails_without_the_free_run(tmp_path):
    runs = detector_runs.DetectorRuns(types.SimpleNamespace(workdir=tmp_path, vdd=VDD), tmp_path, lambda text: None)
    with pytest.raises(spice.SimulationError):
        runs.free_pair(End("fast", 2, 57, 5.02e9, {}))
