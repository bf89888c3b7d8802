import numpy as np
import pytest

from benches import loop
from sim.measure import MeasurementError

PERIOD = 1 / loop.REFERENCE_HZ


def test_settle_counts_cycles_from_the_step_to_the_last_excursion():
    edges = 1e-9 + np.arange(12) * PERIOD
    errors = np.full(12, 1e-12)
    errors[4] = -25e-12
    errors[6] = 7e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 3
    errors[6] = -7e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 3
    errors[6] = 1e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 1


def test_settle_needs_an_edge_after_the_step():
    edges = 1e-9 + np.arange(4) * PERIOD
    with pytest.raises(MeasurementError):
        loop.settle_cycles(edges, np.zeros(4), edges[-1] + 2 * PERIOD)


def trace(count, offset=50e-12):
    times = 1e-9 + np.arange(count) * PERIOD - offset
    return {"time_ps": times * 1e12, "early": np.arange(count) % 2, "miss": np.zeros(count),
            "integrator_code": 256 * (60 + np.arange(count) / 64), "dac_code": np.full(count, 60)}


def test_cycle_table_takes_the_decision_read_at_the_next_reference_edge():
    steps = trace(6)
    edges = 1e-9 + np.arange(5) * PERIOD
    rows = loop.cycle_table(edges, np.full(5, -2e-12), steps)
    assert len(rows) == 5
    assert [row["early"] for row in rows] == [1, 0, 1, 0, 1]
    assert rows[0]["integrator_code"] == pytest.approx(60 + 1 / 64)
    assert rows[0]["error_ps"] == pytest.approx(-2.0)


def test_cycle_table_drops_only_the_edge_after_the_last_logic_edge():
    steps = trace(5)
    edges = 1e-9 + np.arange(5) * PERIOD
    assert len(loop.cycle_table(edges, np.zeros(5), steps)) == 4


def test_cycle_table_rejects_a_missing_logic_edge():
    steps = trace(6)
    keep = np.arange(6) != 3
    steps = {key: value[keep] for key, value in steps.items()}
    edges = 1e-9 + np.arange(5) * PERIOD
    with pytest.raises(MeasurementError):
        loop.cycle_table(edges, np.zeros(5), steps)


def test_zero_crossing_known_answer_in_either_order():
    points = [(97.0, -7.0e-12), (96.5, -4.0e-12)]
    assert loop.zero_crossing(*points) == pytest.approx(95.8333, abs=1e-3)
    assert loop.zero_crossing(*reversed(points)) == pytest.approx(95.8333, abs=1e-3)
    assert loop.zero_crossing((94.0, 3e-12), (96.0, -3e-12)) == pytest.approx(95.0)


def test_zero_crossing_rejects_a_rising_error_or_a_garbled_point():
    with pytest.raises(MeasurementError):
        loop.zero_crossing((94.0, -3e-12), (96.0, 3e-12))
    with pytest.raises(MeasurementError):
        loop.zero_crossing((95.0, -3e-12), (95.0, -5e-12))
    with pytest.raises(MeasurementError):
        loop.zero_crossing((95.0, float("nan")), (96.0, -5e-12))
