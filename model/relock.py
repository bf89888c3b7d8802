import math
import re

import numpy as np

# the specification's relock row: within 2 DAC codes of the final code
RELOCK_CODES = 2.0
# the final code is the mean integrator code over the last cycles of the trace, and the count must leave at least
# as many cycles inside after it
FINAL_CYCLES = 100
STAYED_CYCLES = 100

TRACE_LINE = re.compile(r"^trace (\S+) (.*)$", re.MULTILINE)


class RelockError(ValueError):
    pass


def read_traces(text):
    """Per-cycle traces of each relock case: cycle from the wake, integrator code, DAC code as the ring sees it
    through the filter, and whether the ring runs injected."""
    traces = {}
    for name, rest in TRACE_LINE.findall(text):
        fields = rest.split()
        if len(fields) != 4:
            raise RelockError(f"garbled trace line of {name}: {rest!r}")
        try:
            cycle, code, dac, running = int(fields[0]), float(fields[1]), float(fields[2]), int(fields[3])
        except ValueError as error:
            raise RelockError(f"garbled trace line of {name}: {rest!r}") from error
        if not (math.isfinite(code) and math.isfinite(dac)) or running not in (0, 1):
            raise RelockError(f"garbled trace line of {name}: {rest!r}")
        rows = traces.setdefault(name, [])
        if cycle != len(rows) + 1:
            raise RelockError(f"trace of {name} jumps from cycle {len(rows)} to {cycle}")
        rows.append((code, dac, bool(running)))
    if not traces:
        raise RelockError("the bench printed no relock trace")
    return traces


def relock_cycles(rows, limit=RELOCK_CODES, final_cycles=FINAL_CYCLES, stayed=STAYED_CYCLES):
    """Cycles from the wake to the last cycle outside the final code's window, and the final code.

    A cycle is inside when the ring runs injected and both the integrator code and the DAC code that the ring sees
    lie within limit of the final code, so the cycles while the ring is still asleep or stopped count as outside.
    A trace that does not stay inside for its last stayed cycles gives no count."""
    if len(rows) < final_cycles + stayed:
        raise RelockError(f"a trace of {len(rows)} cycles is too short to judge")
    codes = np.array([row[0] for row in rows])
    dacs = np.array([row[1] for row in rows])
    running = np.array([row[2] for row in rows])
    final = float(codes[-final_cycles:].mean())
    inside = running & (np.abs(codes - final) <= limit) & (np.abs(dacs - final) <= limit)
    outside = np.nonzero(~inside)[0]
    count = int(outside[-1]) + 1 if outside.size else 0
    if len(rows) - count < stayed:
        raise RelockError(f"the code did not stay within {limit:g} codes of {final:.3f} over the last {stayed} "
                          f"cycles (last outside at cycle {count} of {len(rows)})")
    return count, final


def worst(counts):
    """The case with the most relock cycles, the first one named on a tie."""
    if not counts:
        raise RelockError("no relock case")
    name = max(counts, key=lambda key: counts[key])
    return name, counts[name]
