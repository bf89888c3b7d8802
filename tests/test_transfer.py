import cmath
import math

import numpy as np
import pytest

from model import bandwidth, lock, transfer
from model.bandwidth import BandwidthError
from model.transfer import TransferError

PERIOD_PS = 4000.0
HEADER = ",".join(transfer.COLUMNS)


def first_order_text(share, modulation_cycles, cycles=None, amplitude_ps=4.0, noise_ps=0.0, gain=11, miss_at=(),
                     timed_at=(), checks=0, seed=1):
    """Bench lines of a ring whose period deviation y follows the reference's p as y[k+1] = y[k] + share (p[k] -
    y[k]), with random noise on each framed edge printed as its jitter."""
    cycles = cycles or transfer.SETTLE_CYCLES + 10 * modulation_cycles + 1
    random = np.random.default_rng(seed)
    reference = PERIOD_PS * np.arange(cycles + 1) + amplitude_ps * np.sin(
        2 * np.pi * np.arange(cycles + 1) / modulation_cycles)
    deviation = 0.0
    lines = ["start-up line", HEADER]
    for cycle in range(1, cycles + 1):
        period = reference[cycle] - reference[cycle - 1]
        noise = noise_ps * random.standard_normal()
        error = PERIOD_PS + deviation - period + noise
        lines.append(f"{cycle},{reference[cycle]:.4f},{error:.6f},{noise:.6f},{int(cycle in timed_at)},"
                     f"{int(cycle in miss_at)},{gain}")
        deviation += share * (period - PERIOD_PS - deviation)
    lines.append(f"check_failures = {checks}")
    return "\n".join(lines) + "\n"


def first_order_transfer(share, modulation_cycles):
    z = cmath.exp(2j * math.pi / modulation_cycles)
    return share / (z - (1 - share))


def first_order_corner_hz(share):
    """|share / (z - 1 + share)| = 1 / sqrt(2) on the unit circle."""
    rest = 1 - share
    return math.acos((1 + rest ** 2 - 2 * share ** 2) / (2 * rest)) / (2 * math.pi * PERIOD_PS * 1e-12)


def measured(text, modulation_cycles, gain=11):
    rows, checks = transfer.read_rows(text)
    assert checks == 0
    return transfer.response(rows, modulation_cycles, gain)


@pytest.mark.parametrize("modulation_cycles", [250, 50, 25, 8])
def test_response_of_a_first_order_loop_is_its_closed_form(modulation_cycles):
    value = measured(first_order_text(0.12, modulation_cycles, noise_ps=3.0), modulation_cycles)
    expected = first_order_transfer(0.12, modulation_cycles)
    assert abs(value) == pytest.approx(abs(expected), rel=1e-4)
    assert cmath.phase(value) == pytest.approx(cmath.phase(expected), abs=1e-3)


def test_the_ring_noise_leaves_the_output():
    clean = measured(first_order_text(0.12, 25), 25)
    noisy = measured(first_order_text(0.12, 25, noise_ps=5.0), 25)
    assert noisy == pytest.approx(clean, rel=1e-5)


def sweep_of(share, grid=transfer.SWEEP):
    frequencies = [transfer.REFERENCE_GHZ * 1e9 / m for m in grid]
    magnitudes = [abs(measured(first_order_text(share, m), m)) for m in grid]
    return frequencies, magnitudes


@pytest.mark.parametrize("share", [0.06, 0.12, 0.3])
def test_first_order_loop_corner(share):
    figure, bound = transfer.crossing(*sweep_of(share))
    assert not bound
    assert figure == pytest.approx(first_order_corner_hz(share), rel=0.03)


def test_crossing_takes_the_points_in_either_order():
    frequencies, magnitudes = sweep_of(0.12)
    forward = transfer.crossing(frequencies, magnitudes)
    backward = transfer.crossing(frequencies[::-1], magnitudes[::-1])
    assert forward == backward


def test_crossing_interpolates_in_db_on_log_frequency():
    # 0 dB at 1 MHz and -6 dB at 4 MHz: -3 dB halfway in log frequency
    figure, bound = transfer.crossing([1e6, 4e6], [1.0, 0.5])
    assert figure == pytest.approx(2e6, rel=0.01) and not bound


def test_crossing_takes_the_highest_of_two():
    # a dip below -3 dB at 2 MHz, then a peak: the higher crossing counts
    figure, _ = transfer.crossing([1e6, 2e6, 4e6, 8e6], [1.0, 0.6, 1.2, 0.3])
    assert 4e6 < figure < 8e6


def test_crossing_at_the_top_is_a_bound():
    assert transfer.crossing([1e6, 4e6, 30e6], [1.0, 0.9, 0.8]) == (30e6, True)


@pytest.mark.parametrize("frequencies, magnitudes", [
    ([1e6, 4e6], [0.5, 0.2]),
    ([1e6], [1.0]),
    ([1e6, 4e6], [1.0]),
    ([1e6, 1e6], [1.0, 0.5]),
    ([1e6, 4e6], [1.0, 0.0]),
    ([1e6, 4e6], [1.0, float("nan")]),
    ([-1e6, 4e6], [1.0, 0.5]),
])
def test_crossing_refuses_a_bad_sweep(frequencies, magnitudes):
    with pytest.raises(TransferError):
        transfer.crossing(frequencies, magnitudes)


@pytest.mark.parametrize("text", [
    "no header\n1,4000.0,0.1,0.0,0,0,11\ncheck_failures = 0\n",
    f"{HEADER}\n1,4000.0,0.1,0.0,0,0\ncheck_failures = 0\n",
    f"{HEADER}\n1,4000.0,fast,0.0,0,0,11\ncheck_failures = 0\n",
    f"{HEADER}\n1,4000.0,nan,0.0,0,0,11\ncheck_failures = 0\n",
    f"{HEADER}\n1,4000.0,0.1,0.0,0,0,11\n",
    f"{HEADER}\ncheck_failures = 0\n",
])
def test_read_rows_refuses_a_missing_or_garbled_run(text):
    with pytest.raises(TransferError):
        transfer.read_rows(text)


@pytest.mark.parametrize("options", [
    {"miss_at": (transfer.SETTLE_CYCLES + 30,)},
    {"timed_at": (transfer.SETTLE_CYCLES + 30,)},
    {"gain": 10},
    {"cycles": transfer.SETTLE_CYCLES + 7 * 25 + 1},
    {"amplitude_ps": 0.0},
])
def test_response_refuses_a_run_that_left_tracking_or_is_short(options):
    rows, _ = transfer.read_rows(first_order_text(0.12, 25, **options))
    with pytest.raises(TransferError):
        transfer.response(rows, 25, 11)


def test_response_needs_consecutive_injections():
    rows, _ = transfer.read_rows(first_order_text(0.12, 25))
    with pytest.raises(TransferError):
        transfer.response(np.delete(rows, 600, axis=0), 25, 11)


def test_a_miss_before_settling_does_not_count():
    rows, _ = transfer.read_rows(first_order_text(0.12, 25, miss_at=(20,), timed_at=(30,)))
    assert abs(transfer.response(rows, 25, 11)) == pytest.approx(abs(first_order_transfer(0.12, 25)), rel=1e-4)


def test_amplitude_holds_the_period_change_below_the_flat_period():
    assert transfer.amplitude(25) == transfer.amplitude(50) == transfer.AMPLITUDE_PS
    change = [transfer.amplitude(m) * math.sin(math.pi / m) for m in (50, 125, 500)]
    assert change == pytest.approx([change[0]] * 3)
    assert transfer.amplitude(500) == pytest.approx(40.0, rel=0.01)


def test_cycle_jitter_sums_to_the_budget_over_its_divider():
    assert transfer.cycle_jitter(1.321) == pytest.approx(0.29538, rel=1e-4)
    assert transfer.cycle_jitter(1.321) * math.sqrt(20) == pytest.approx(1.321)
    with pytest.raises(TransferError):
        transfer.cycle_jitter(-0.5)


def gain_file(path, index):
    path.write_text(f"module m;\n  localparam logic [3:0]  TrackingGain = 4'd{index};\nendmodule\n")
    return path


def test_tracking_gain_is_read_from_the_logic():
    index = bandwidth.tracking_gain()
    for path in bandwidth.GAIN_FILES:
        assert f"TrackingGain = 4'd{index};" in path.read_text()


def test_tracking_gain_files_must_agree(tmp_path):
    assert bandwidth.tracking_gain([gain_file(tmp_path / "a.sv", 10), gain_file(tmp_path / "b.sv", 10)]) == 10
    with pytest.raises(BandwidthError):
        bandwidth.tracking_gain([gain_file(tmp_path / "a.sv", 10), gain_file(tmp_path / "b.sv", 11)])
    with pytest.raises(BandwidthError):
        bandwidth.tracking_gain([gain_file(tmp_path / "a.sv", 10), tmp_path / "missing.sv"])
    (tmp_path / "c.sv").write_text("module m;\nendmodule\n")
    with pytest.raises(BandwidthError):
        bandwidth.tracking_gain([tmp_path / "c.sv"])


def test_tracking_step_of_a_gain_index():
    assert bandwidth.tracking_step(0) == 8.0
    assert bandwidth.tracking_step(9) == 2.0 ** -6
    assert bandwidth.tracking_step(11) == 2.0 ** -8
    with pytest.raises(BandwidthError):
        bandwidth.tracking_step(12)


@pytest.fixture(scope="module")
def transfer_binary(tmp_path_factory):
    return transfer.build("tt", tmp_path_factory.mktemp("transfer"), transfer.cycle_jitter(1.321))


def test_model_tracks_at_a_quarter_mhz_and_not_at_31_mhz(transfer_binary):
    # band 2 at N = 20 locks near code 56.9 at tt
    gain = bandwidth.tracking_gain()
    slow = transfer.run_point(transfer_binary, 2, 56.9, 20, 1000, gain, window_cycles=20000)
    fast = transfer.run_point(transfer_binary, 2, 56.9, 20, 8, gain, window_cycles=20000)
    assert 0.8 < abs(slow) < 1.25
    assert abs(fast) < 0.1
    assert abs(cmath.phase(slow)) < math.radians(30)


def test_a_run_with_a_failed_model_check_fails(transfer_binary):
    # a start at code 2 rails the DAC while injecting
    with pytest.raises((TransferError, lock.BenchError)):
        transfer.run_point(transfer_binary, 2, 1.0, 20, 50, bandwidth.tracking_gain(), window_cycles=2000)
