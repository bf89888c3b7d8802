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


COLUMNS = {"vn": "v(vn)", "vp": "v(vp)", "nbias": "v(nbias)", "current": "@n.xidac.npdiode[ids]", "supply": "i(vdd)"}
# signs that make the diode and supply currents positive
SIGNS = {"vn": 1.0, "vp": 1.0, "nbias": 1.0, "current": -1.0, "supply": -1.0}


def read_held(path, codes, hold, settle):
    """Samples of a transient that holds the k-th of the given codes from k * hold to (k + 1) * hold, taken at the
    end of each hold, with each column's change over the last settle of it. The samples end at the last hold that
    the run finished; a run that finished none gives no table."""
    waves = spice.read_wrdata(path)
    try:
        time = waves["time"]
        columns = {name: SIGNS[name] * waves[vector] for name, vector in COLUMNS.items()}
    except KeyError as error:
        raise MeasurementError(f"{path} lacks {error}") from error
    if not np.all(np.diff(time) > 0):
        raise MeasurementError(f"{path} has times that do not rise")
    if not 0 < settle < hold:
        raise ValueError(f"settle {settle:g} s must lie inside the hold of {hold:g} s")
    tolerance = 1e-6 * hold
    reached = []
    for k in range(len(codes)):
        end = (k + 1) * hold
        row = np.searchsorted(time, end - tolerance)
        if row >= time.size or abs(time[row] - end) > tolerance:
            break
        reached.append(row)
    if not reached:
        raise MeasurementError(f"{path} reaches the end of no hold")
    table = {"code": np.asarray(codes[:len(reached)])}
    drift = {}
    for name, values in columns.items():
        table[name] = values[reached]
        earlier = np.interp(time[reached] - settle, time, values)
        drift[name] = table[name] - earlier
    return table, drift


def join_held(parts):
    """One table in code order from the partial tables of successive runs, each code from exactly one run."""
    if not parts:
        raise MeasurementError("no partial tables to join")
    codes = np.concatenate([part["code"] for part in parts])
    order = np.argsort(codes, kind="stable")
    if not np.array_equal(codes[order], np.arange(CODES)):
        raise MeasurementError(f"the runs give {codes.size} codes, not each of the {CODES} once")
    return {name: np.concatenate([part[name] for part in parts])[order] for name in parts[0]}
