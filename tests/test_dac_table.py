from pathlib import Path

import numpy as np
import pytest

from sim import dac_table
from sim.measure import MeasurementError
from sim.spice import SimulationError

CASES = Path(__file__).parent / "cases"


def test_read_table_joins_the_blocks_at_whole_codes():
    table = dac_table.read_table(CASES / "dac_good.txt")
    assert np.array_equal(table["code"], np.arange(128))
    assert table["current"][0] == pytest.approx(33e-6)
    assert table["current"][127] == pytest.approx(33e-6 + 127 * 0.5e-6)
    assert table["current"][16] == pytest.approx(33e-6 + 16 * 0.5e-6)
    assert table["vn"][64] == pytest.approx(0.33 + 64e-4)
    assert np.diff(table["current"]) == pytest.approx(np.full(127, 0.5e-6))


def test_read_table_rejects_missing_garbled_and_short():
    with pytest.raises(SimulationError):
        dac_table.read_table(CASES / "absent.txt")
    with pytest.raises((SimulationError, ValueError)):
        dac_table.read_table(CASES / "dac_garbled.txt")
    with pytest.raises(MeasurementError):
        dac_table.read_table(CASES / "dac_short.txt")


HOLD = 100e-9
SETTLE = 20e-9
HEADER = "time v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)\n"


def held_file(path, first, last, late=None, ending=None, codes=None):
    """Holds of codes first to last, or of the codes given, each two settles before its end 0.2 nA below its
    settled current."""
    rows = []
    for k, code in enumerate(range(first, last + 1) if codes is None else codes):
        end = (k + 1) * HOLD + (0.5e-12 if code == late else 0.0)
        current = 40e-6 + 0.5e-6 * code
        rows.append([k * HOLD + 1e-12, 0.3, 0.3, 0.45, -current + 1e-6, -1e-4])
        rows.append([end - 2 * SETTLE, 0.3, 0.3, 0.45, -(current - 0.2e-9), -1e-4])
        rows.append([end, 0.3 + code * 1e-4, 0.4 - code * 1e-4, 0.45, -current, -(current + 60e-6)])
    if ending is not None:
        rows.append([ending, 0.3, 0.4, 0.45, -1e-6, -1e-6])
    path.write_text(HEADER + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_read_held_takes_the_end_of_each_hold(tmp_path):
    table, drift = dac_table.read_held(held_file(tmp_path / "held.txt", 5, 127), list(range(5, 128)), HOLD, SETTLE)
    assert np.array_equal(table["code"], np.arange(5, 128))
    assert table["current"] == pytest.approx(40e-6 + 0.5e-6 * np.arange(5, 128))
    assert table["supply"] == pytest.approx(100e-6 + 0.5e-6 * np.arange(5, 128))
    assert table["vn"][0] == pytest.approx(0.3005) and table["vp"][0] == pytest.approx(0.3995)
    # half of the 0.2 nA of the point a settle before the end, interpolated from the point two settles before
    assert drift["current"] == pytest.approx(np.full(123, 0.1e-9), rel=1e-3)


def test_read_held_ends_at_the_last_hold_reached(tmp_path):
    stopped = held_file(tmp_path / "stopped.txt", 0, 40, ending=41 * HOLD + 7e-12)
    table, _ = dac_table.read_held(stopped, list(range(0, 128)), HOLD, SETTLE)
    assert table["code"][-1] == 40
    missing = held_file(tmp_path / "missing.txt", 0, 127, late=60)
    table, _ = dac_table.read_held(missing, list(range(0, 128)), HOLD, SETTLE)
    assert table["code"][-1] == 59


def test_read_held_rejects_no_hold_missing_columns_and_bad_times(tmp_path):
    early = tmp_path / "early.txt"
    early.write_text(HEADER + "1e-12 0.3 0.4 0.45 -1e-6 -1e-4\n5e-8 0.3 0.4 0.45 -1e-6 -1e-4\n")
    with pytest.raises(MeasurementError):
        dac_table.read_held(early, list(range(0, 128)), HOLD, SETTLE)
    good = held_file(tmp_path / "good.txt", 0, 127)
    lacking = tmp_path / "lacking.txt"
    lacking.write_text(good.read_text().replace("i(vdd)", "i(vss)"))
    with pytest.raises(MeasurementError):
        dac_table.read_held(lacking, list(range(0, 128)), HOLD, SETTLE)
    rows = good.read_text().splitlines()
    backward = tmp_path / "backward.txt"
    backward.write_text("\n".join([rows[0], rows[2], rows[1]] + rows[3:]) + "\n")
    with pytest.raises(MeasurementError):
        dac_table.read_held(backward, list(range(0, 128)), HOLD, SETTLE)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(rows[:5] + ["1e-7 0.3"] + rows[6:]) + "\n")
    with pytest.raises((SimulationError, ValueError)):
        dac_table.read_held(garbled, list(range(0, 128)), HOLD, SETTLE)
    with pytest.raises(SimulationError):
        dac_table.read_held(tmp_path / "absent.txt", list(range(0, 128)), HOLD, SETTLE)
    with pytest.raises(ValueError):
        dac_table.read_held(good, 0, HOLD, HOLD)


def test_join_held_needs_each_code_once(tmp_path):
    first, _ = dac_table.read_held(held_file(tmp_path / "a.txt", 0, 40, ending=41 * HOLD + 1e-12), list(range(0, 128)), HOLD, SETTLE)
    second, _ = dac_table.read_held(held_file(tmp_path / "b.txt", 41, 127), list(range(41, 128)), HOLD, SETTLE)
    joined = dac_table.join_held([first, second])
    assert np.array_equal(joined["code"], np.arange(128))
    assert joined["current"] == pytest.approx(40e-6 + 0.5e-6 * np.arange(128))
    overlap, _ = dac_table.read_held(held_file(tmp_path / "c.txt", 40, 127), list(range(40, 128)), HOLD, SETTLE)
    gap, _ = dac_table.read_held(held_file(tmp_path / "d.txt", 42, 127), list(range(42, 128)), HOLD, SETTLE)
    for parts in ([first, overlap], [first, gap], [first], []):
        with pytest.raises(MeasurementError):
            dac_table.join_held(parts)


def test_read_held_and_join_held_follow_any_order_of_codes(tmp_path):
    gray = [k ^ (k >> 1) for k in range(128)]
    first, _ = dac_table.read_held(held_file(tmp_path / "a.txt", 0, 0, codes=gray[:70], ending=70 * HOLD + 1e-12),
                                   gray, HOLD, SETTLE)
    assert list(first["code"]) == gray[:70]
    assert first["current"] == pytest.approx(40e-6 + 0.5e-6 * np.array(gray[:70]))
    second, _ = dac_table.read_held(held_file(tmp_path / "b.txt", 0, 0, codes=gray[70:]), gray[70:], HOLD, SETTLE)
    joined = dac_table.join_held([first, second])
    assert np.array_equal(joined["code"], np.arange(128))
    assert joined["current"] == pytest.approx(40e-6 + 0.5e-6 * np.arange(128))
    assert joined["vn"] == pytest.approx(0.3 + 1e-4 * np.arange(128))
