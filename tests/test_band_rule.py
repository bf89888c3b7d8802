import math

import pytest

from benches import band_rule
from sim.measure import MeasurementError

# band 0 the fastest, each band 1.18 times slower, frequency as the root of the DAC current
BASES = [4.6e9 / 1.18 ** band for band in range(8)]


def law(band, code):
    return BASES[band] * math.sqrt((100 + code) / 100)


def exact_code(band, target):
    return 100 * (target / BASES[band]) ** 2 - 100


def write_table(path, rows):
    lines = ["corner,band,code,temperature_c,frequency_ghz,duty_pct"]
    lines += [f"tt,{band},{code},{temperature},{frequency},50" for band, code, temperature, frequency in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def end_rows(temperature=25):
    return [(band, code, temperature, law(band, code) / 1e9) for band in range(8) for code in (0, 127)]


def ring_of(runs=None):
    points = {(band, code): law(band, code) for band in range(8) for code in (0, 127)}

    def run(band, code, estimate):
        if runs is not None:
            runs.append((band, code))
        return law(band, code)

    return band_rule.Ring(points, run)


def test_the_slowest_fast_band_and_its_lock_point():
    row = band_rule.trial_row(ring_of(), 5.0e9, 96)
    # band 1 runs at 5.48 GHz at code 96 and band 2 at 4.64, so band 1 is kept
    assert row["band"] == 1
    assert row["trial_ghz"] == pytest.approx(law(1, 96) / 1e9)
    assert row["lock_code"] == pytest.approx(exact_code(1, 5.0e9), abs=0.01)
    assert row["codes_above"] == pytest.approx(127 - exact_code(1, 5.0e9), abs=0.01)
    # d ln f / d code is 1 / (2 (100 + code)) for the root law
    assert row["code_gain_pct"] == pytest.approx(50 / (100 + row["lock_code"]), rel=0.01)
    fast = math.ceil(exact_code(1, 5.0e9 * band_rule.FAST_RATIO))
    assert row["first_fast_code"] == fast
    assert row["calibrated_above_pct"] == pytest.approx(100 * (law(1, fast) / 5.0e9 - 1), rel=1e-6)
    assert 100 * (band_rule.FAST_RATIO - 1) <= row["calibrated_above_pct"] <= 100 * (band_rule.FAST_RATIO - 1) + 0.4


def test_a_lower_trial_code_takes_a_faster_band_lower_down():
    ring = ring_of()
    high, low = band_rule.trial_row(ring, 5.0e9, 96), band_rule.trial_row(ring, 5.0e9, 32)
    # band 1 at code 32 runs at 4.48 GHz, below the target, so band 0 is kept
    assert (high["band"], low["band"]) == (1, 0)
    assert low["lock_code"] == pytest.approx(exact_code(0, 5.0e9), abs=0.01)
    assert low["code_gain_pct"] == pytest.approx(50 / (100 + low["lock_code"]), rel=0.01)
    assert low["code_gain_pct"] > high["code_gain_pct"]
    assert low["codes_above"] > high["codes_above"]


def test_a_band_just_under_the_fast_count_is_not_kept():
    # band 2 at code 96 placed between the target and the fast count
    target = law(2, 96) / (1 + 0.5 * (band_rule.FAST_RATIO - 1))
    assert band_rule.trial_row(ring_of(), target, 96)["band"] == 1
    assert band_rule.trial_row(ring_of(), law(2, 96) / band_rule.FAST_RATIO / 1.0001, 96)["band"] == 2


def test_each_point_runs_once_for_both_targets():
    runs = []
    rows = band_rule.study(ring_of(runs), trial_codes=(96, 88), targets=(5.0e9, 3.0e9))
    assert [(row["target_ghz"], row["trial_code"]) for row in rows] == [(5.0, 96), (5.0, 88), (3.0, 96), (3.0, 88)]
    assert len(runs) == len(set(runs))
    three = rows[2]
    assert three["band"] == 4 and three["lock_code"] == pytest.approx(exact_code(4, 3.0e9), abs=0.01)


def test_a_target_above_every_band_fails():
    with pytest.raises(MeasurementError):
        band_rule.trial_row(ring_of(), 1.01 * law(0, 127), 96)


def test_a_run_without_a_frequency_fails():
    ring = band_rule.Ring({(band, code): law(band, code) for band in range(8) for code in (0, 127)},
                          lambda band, code, estimate: float("nan"))
    with pytest.raises(MeasurementError):
        band_rule.trial_row(ring, 5.0e9, 96)


def test_the_table_is_read_at_the_corner_temperature(tmp_path):
    rows = end_rows() + [(1, 40, 45, 9.9)]
    points = band_rule.read_points(write_table(tmp_path / "tuning.csv", rows), 25.0)
    assert points[(3, 127)] == pytest.approx(law(3, 127), rel=1e-9)
    assert (1, 40) not in points


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        band_rule.read_points(tmp_path / "none.csv", 25.0)
    with pytest.raises(MeasurementError):
        band_rule.read_points(write_table(tmp_path / "short.csv", end_rows()[:-1]), 25.0)
    with pytest.raises(MeasurementError):
        band_rule.read_points(write_table(tmp_path / "garbled.csv", end_rows() + [(2, "x", 25, 4.0)]), 25.0)
    with pytest.raises(MeasurementError):
        band_rule.read_points(write_table(tmp_path / "other.csv", end_rows(temperature=125)), 25.0)
    (tmp_path / "headless.csv").write_text("1,2,3\n")
    with pytest.raises(MeasurementError):
        band_rule.read_points(tmp_path / "headless.csv", 25.0)
