import numpy as np
import pytest
from scipy.special import jv

from sim import measure
from sim.measure import MeasurementError

F0 = 5.0e9
FREF = 250e6


def clock(frequency, duty=0.5, cycles=40, points=200, delay=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def sawtooth_clock(step_s, periods=16, points_per_cycle=256):
    # the ring's edges drift by step_s over each reference period and are pulled back at injection
    t = np.linspace(0, periods / FREF, int(periods * F0 / FREF) * points_per_cycle + 1)
    drift = step_s * ((t * FREF) % 1.0)
    return t, np.sin(2 * np.pi * F0 * (t - drift))


# crossings and frequency

def test_crossings_rise_and_fall_are_not_swapped():
    t, v = clock(1e9, duty=0.3, cycles=4, points=1000, delay=0.1e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.4e-9, abs=2e-12)


def test_frequency_known_answer():
    t, v = clock(4.0e9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_needs_cycles():
    t, v = clock(1e9, cycles=2)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.35)


def test_crossings_reject_garbled_time():
    t, v = clock(1e9)
    t[5] = t[3]
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.35)
    with pytest.raises(MeasurementError):
        measure.crossings(t[:-1], v, 0.35)


# duty

def test_duty_known_answer_and_not_its_complement():
    t, v = clock(3.0e9, duty=0.42, points=1000)
    duties = measure.duty_cycles(t, v, 0.35)
    assert np.allclose(duties, 0.42, atol=2e-3)


def test_duty_rejects_a_stopped_clock():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.duty_cycles(t, np.full_like(t, 0.7), 0.35)


# power

def test_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -2e-3)
    current[t > 5e-9] = -4e-3
    assert measure.average_power(t, current, 0.7, 0, 5e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(2.1e-3, rel=2e-3)


def test_power_rejects_window_outside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 0.7, 5e-9, 12e-9)


def test_power_rejects_nan():
    t = np.linspace(0, 10e-9, 101)
    current = np.ones_like(t)
    current[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.average_power(t, current, 0.7, 0, 5e-9)


# reference spur

def test_spur_of_clean_carrier_is_negligible():
    t, v = clock(F0, cycles=16 * 20 + 4, points=64)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) < -55
    t = np.linspace(0, 17 / FREF, 17 * 20 * 64 + 1)
    assert measure.reference_spur_dbc(t, np.sin(2 * np.pi * F0 * t), F0, FREF, 0.0, 16) < -100


def test_spur_of_phase_modulation_known_answer():
    beta = 0.02
    t = np.linspace(0, 17 / FREF, 17 * 20 * 256 + 1)
    v = np.sin(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FREF * t))
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(expected, abs=0.2)


def test_spur_of_periodic_step_matches_budget_formula():
    # a drift of 2 ps once a reference period gives 20 log10(f0 * 2 ps) = -40 dBc
    t, v = sawtooth_clock(2e-12)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(-40.0, abs=0.5)
    t, v = sawtooth_clock(4e-12)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(-34.0, abs=0.5)


@pytest.mark.parametrize("sign", [-1, 1])
def test_spur_takes_the_worse_sideband_on_either_side(sign):
    t = np.linspace(0, 16 / FREF, 16 * 20 * 64 + 1)
    v = np.sin(2 * np.pi * F0 * t) + 0.01 * np.sin(2 * np.pi * (F0 + sign * FREF) * t) \
        + 0.001 * np.sin(2 * np.pi * (F0 - sign * FREF) * t)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 15) == pytest.approx(-40.0, abs=0.3)


def test_spur_rejects_short_or_fractional_window():
    t, v = clock(F0, cycles=100, points=64)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 1.5)


# injected-edge error and lock

def test_edge_errors_sign_and_size():
    t = np.linspace(0, 20e-9, 200001)
    reference = np.where(((t - 1e-9) % 4e-9) < 2e-9, 0.7, 0.0) * (t >= 1e-9)
    feedback = np.where(((t - 1e-9 + 3e-12) % 0.2e-9) < 0.1e-9, 0.7, 0.0)
    edges, errors = measure.edge_errors(t, reference, feedback, 0.35)
    assert edges.size == 5
    assert np.allclose(errors, -3e-12, atol=2e-13)


def test_edge_errors_reject_missing_feedback():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.edge_errors(t, np.where(t > 1e-9, 0.7, 0.0), np.zeros_like(t), 0.35)


def alternating(count):
    return np.arange(count) % 2


def test_lock_accepts_a_settled_loop():
    locked, checks = measure.lock_verdict(np.full(20, 1e-12), alternating(20), np.full(20, 60.0))
    assert locked and all(checks.values())


def test_lock_rejects_each_failure():
    errors, decisions, codes = np.full(20, 1e-12), alternating(20), np.full(20, 60.0)
    late = errors.copy()
    late[-1] = 6e-12
    assert not measure.lock_verdict(late, decisions, codes)[0]
    early = errors.copy()
    early[-3] = -6e-12
    assert not measure.lock_verdict(early, decisions, codes)[0]
    run = decisions.copy()
    run[-10:] = 1
    assert not measure.lock_verdict(errors, run, codes)[0]
    wandering = codes.copy()
    wandering[-1] = 63.0
    assert not measure.lock_verdict(errors, decisions, wandering)[0]
    wandering = codes.copy()
    wandering[-16] = 57.0
    assert not measure.lock_verdict(errors, decisions, wandering)[0]


def test_lock_looks_only_at_the_window():
    errors = np.full(30, 1e-12)
    errors[:10] = 40e-12
    assert measure.lock_verdict(errors, alternating(30), np.full(30, 60.0))[0]


def test_lock_rejects_short_or_garbled_logs():
    with pytest.raises(MeasurementError):
        measure.lock_verdict(np.zeros(10), alternating(10), np.zeros(10))
    codes = np.full(20, 60.0)
    codes[3] = np.nan
    with pytest.raises(MeasurementError):
        measure.lock_verdict(np.zeros(20), alternating(20), codes)
    with pytest.raises(MeasurementError):
        measure.lock_verdict(np.zeros(20), np.full(20, 2), np.full(20, 60.0))
