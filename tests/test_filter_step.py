import numpy as np
import pytest

from model import filter_step
from sim.measure import MeasurementError

STEP = 40e-9


def waveform(tau, start=0.30, final=0.32, stop=160e-9):
    t = np.linspace(0, stop, 8001)
    v = np.where(t < STEP, start, final + (start - final) * np.exp(-(t - STEP) / tau))
    return t, v


@pytest.mark.parametrize("tau", [2e-9, 16e-9])
def test_time_constant_of_a_known_step_either_way(tau):
    for start, final in ((0.30, 0.32), (0.32, 0.30)):
        t, v = waveform(tau, start, final)
        assert filter_step.time_constant(t, v, STEP) == pytest.approx(tau, rel=0.02)


def test_a_step_that_has_not_settled_or_never_moved_fails():
    t, v = waveform(60e-9)
    with pytest.raises(MeasurementError):
        filter_step.time_constant(t, v, STEP)
    with pytest.raises(MeasurementError):
        filter_step.time_constant(t, np.full_like(t, 0.3), STEP)


def test_garbled_waveform_fails():
    t, v = waveform(2e-9)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        filter_step.time_constant(t, v, STEP)
    with pytest.raises(MeasurementError):
        filter_step.time_constant(t[:3], v[:3], STEP)
    with pytest.raises(MeasurementError):
        filter_step.time_constant(t, waveform(2e-9)[1], 200e-9)


def test_code_sources_step_between_the_given_codes():
    lines = filter_step.code_sources(0.7, 59, 60).splitlines()
    # 59 is 0111011 and 60 is 0111100, most significant bit first
    levels = [(line.split()[4], line.split()[-1].rstrip(")")) for line in lines]
    assert [line.split()[0] for line in lines] == [f"Vcode{bit}" for bit in range(6, -1, -1)]
    assert levels == [("0", "0"), ("0.7", "0.7"), ("0.7", "0.7"), ("0.7", "0.7"), ("0", "0.7"), ("0.7", "0"),
                      ("0.7", "0")]
    assert filter_step.code_sources(0.7) == filter_step.code_sources(0.7, 60, 68)
