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
