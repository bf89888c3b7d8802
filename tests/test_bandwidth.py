import math

import pytest

from model import bandwidth
from model.bandwidth import BandwidthError

PERIOD_PS = 4000.0


def test_detector_gain_is_that_of_gaussian_noise():
    assert bandwidth.detector_gain(1.0) == pytest.approx(0.79788, rel=1e-4)
    assert bandwidth.detector_gain(2.0) == pytest.approx(0.39894, rel=1e-4)


def test_loop_gain_of_a_tracking_step():
    # 2^-6 code, 0.798 / 1.321 ps, 4000 ps times 0.279 % a code
    assert bandwidth.loop_gain(1.321, PERIOD_PS, 0.00279, 2.0 ** -6) == pytest.approx(0.10532, rel=1e-3)


def test_loop_gain_takes_the_logic_step():
    step = bandwidth.tracking_step(bandwidth.tracking_gain())
    assert bandwidth.loop_gain(1.321, PERIOD_PS, 0.00279) == pytest.approx(0.10532 * step * 64, rel=1e-3)


def test_small_gain_without_filter_is_a_first_order_loop():
    gain = 0.002
    expected = gain / (2 * math.pi * PERIOD_PS * 1e-12)
    assert bandwidth.bandwidth_hz(gain, 0.0, PERIOD_PS) == pytest.approx(expected, rel=0.01)


def test_bandwidth_falls_as_the_jitter_rises():
    narrow = bandwidth.bandwidth_hz(bandwidth.loop_gain(40.0, PERIOD_PS, 0.003), 16000.0, PERIOD_PS)
    wide = bandwidth.bandwidth_hz(bandwidth.loop_gain(20.0, PERIOD_PS, 0.003), 16000.0, PERIOD_PS)
    assert 1.7 < wide / narrow < 2.3


def test_latency_and_filter_peak_the_response():
    gain = 0.1
    plain = bandwidth.bandwidth_hz(gain, 0.0, PERIOD_PS)
    filtered = bandwidth.bandwidth_hz(gain, 16000.0, PERIOD_PS)
    assert filtered > plain
    assert abs(bandwidth.closed_loop(1e3, gain, 16000.0, PERIOD_PS)) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("call", [
    lambda: bandwidth.detector_gain(0.0),
    lambda: bandwidth.detector_gain(float("nan")),
    lambda: bandwidth.edge_per_code(PERIOD_PS, -0.003),
    lambda: bandwidth.edge_per_code(PERIOD_PS, float("nan")),
    lambda: bandwidth.bandwidth_hz(0.0, 16000.0, PERIOD_PS),
    lambda: bandwidth.bandwidth_hz(0.1, 16000.0, 0.0),
    lambda: bandwidth.bandwidth_hz(3.0, 16000.0, PERIOD_PS),
])
def test_bad_inputs_fail(call):
    with pytest.raises(BandwidthError):
        call()
