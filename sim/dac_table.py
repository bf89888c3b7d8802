import numpy as np

from sim import spice
from sim.measure import MeasurementError

CODES = 128
LOWER_BITS = 4
BLOCKS = CODES >> LOWER_BITS
BLOCK = 1 << LOWER_BITS


def block_files(data):
    return [f"{data}.block{block}" for block in range(BLOCKS)]


def read_block(path):
    waves = spice.read_wrdata(path)
    try:
        lower = waves["v-sweep"]
        columns = {"vn": waves["v(vn)"], "vp": waves["v(vp)"], "nbias": waves["v(nbias)"],
                   "current": -waves["@n.xidac.npdiode[ids]"], "supply": -waves.get("i(vdd)", np.nan * lower)}
    except KeyError as error:
        raise MeasurementError(f"{path} lacks {error}") from error
    whole = np.isclose(lower, np.round(lower), rtol=0, atol=1e-6)
    if not np.array_equal(np.round(lower[whole]), np.arange(BLOCK)):
        raise MeasurementError(f"{path} does not hold the {BLOCK} codes of a block")
    return {name: values[whole] for name, values in columns.items()}


def read_table(data):
    """Code, vn, vp, nbias and the current into the pmos diode (positive) at every code, from the block files."""
    blocks = [read_block(path) for path in block_files(data)]
    table = {"code": np.arange(CODES)}
    for name in blocks[0]:
        table[name] = np.concatenate([block[name] for block in blocks])
    return table
