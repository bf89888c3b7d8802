import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3:
        raise MeasurementError("time and value must be equal 1-D arrays of at least 3 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, by linear interpolation."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, start=0.0, minimum_cycles=3):
    """Mean frequency from rising crossings after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasurementError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycles(t, v, level, start=0.0):
    """High time over period, for every whole cycle from a rising edge after start."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges")
    duties = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise MeasurementError(f"cycle at {first:g} s has {inside.size} falling edges")
        duties.append((inside[0] - first) / (second - first))
    return np.array(duties)


def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop]; current is the supply source's current, sign as ngspice gives it."""
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError("power window lies outside the waveform")
    grid = np.linspace(start, stop, max(1000, int((stop - start) / 1e-13)))
    mean_current = np.trapezoid(np.interp(grid, t, current), grid) / (stop - start)
    return abs(mean_current) * vdd


def _tone(t, v, frequency_hz):
    return np.abs(np.sum(v * np.exp(-2j * np.pi * frequency_hz * t))) * 2 / t.size


def reference_spur_dbc(t, v, carrier_hz, reference_hz, start, periods, points_per_cycle=64):
    """Worse of the two reference sidebands against the carrier, over a whole number of reference periods.

    The window must hold exactly `periods` reference periods, so a locked carrier at N times the
    reference falls on a bin and a rectangular window leaks nothing into the sidebands.
    """
    t, v = _checked(t, v)
    if periods < 2 or int(periods) != periods:
        raise MeasurementError("the window needs a whole number of at least two reference periods")
    if carrier_hz <= 2 * reference_hz:
        raise MeasurementError("carrier must lie well above the reference")
    stop = start + periods / reference_hz
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("spur window lies outside the waveform")
    count = int(round(points_per_cycle * carrier_hz * (stop - start)))
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    carrier = _tone(grid, samples, carrier_hz)
    if carrier <= 0:
        raise MeasurementError("no carrier in the window")
    sidebands = [_tone(grid, samples, carrier_hz + sign * reference_hz) for sign in (-1, 1)]
    worst = max(sidebands)
    if worst <= 0:
        return -300.0
    return 20 * np.log10(worst / carrier)


def edge_errors(t, reference, feedback, level, start=0.0):
    """Feedback rising edge minus the nearest reference rising edge, for every reference edge after start.

    Negative means the ring's own edge came first (ring fast, decision early).
    """
    reference_edges = crossings(t, reference, level, "rise")
    feedback_edges = crossings(t, feedback, level, "rise")
    reference_edges = reference_edges[reference_edges >= start]
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no reference or feedback edge to pair")
    index = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(index - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(index, 0, feedback_edges.size - 1)]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    return reference_edges, nearest - reference_edges


def longest_run(values):
    values = list(values)
    if not values:
        return 0
    best = current = 1
    for previous, value in zip(values[:-1], values[1:]):
        current = current + 1 if value == previous else 1
        best = max(best, current)
    return best


def lock_verdict(errors_s, decisions, codes, window=16, max_error_s=5e-12, max_run=8, max_code_span=2):
    """Lock over the last `window` reference cycles: every injected-edge error within max_error_s,
    both decisions present with no run longer than max_run, and the DAC code spanning at most
    max_code_span codes."""
    errors_s = np.asarray(errors_s, dtype=float)
    decisions = np.asarray(decisions)
    codes = np.asarray(codes, dtype=float)
    if min(errors_s.size, decisions.size, codes.size) < window:
        raise MeasurementError(f"fewer than {window} cycles to judge lock")
    if not (np.all(np.isfinite(errors_s)) and np.all(np.isfinite(codes))):
        raise MeasurementError("non-finite error or code")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasurementError("decisions must be 0 or 1")
    errors_s, decisions, codes = errors_s[-window:], decisions[-window:], codes[-window:]
    checks = {
        "error": bool(np.max(np.abs(errors_s)) <= max_error_s),
        "both_decisions": bool(0 < decisions.sum() < window),
        "run": longest_run(decisions) <= max_run,
        "code_span": bool(codes.max() - codes.min() <= max_code_span),
    }
    return all(checks.values()), checks
