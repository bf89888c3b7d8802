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


def cycle_counts(t, v, level, edges):
    """Rising crossings of v in each interval [edges[i], edges[i + 1]), the ring cycles between two injections."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the count needs at least two rising, finite edges")
    t, v = _checked(t, v)
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasurementError("the counted intervals lie outside the waveform")
    rises = crossings(t, v, level, "rise")
    return np.diff(np.searchsorted(rises, edges, side="left"))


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


def select_margins(t, sel, reference, level, reference_edges, window):
    """Reference rising edge at the mux pin less the nearest rising sel within window, for each edge.

    Positive means sel opened first and the injected edge followed the reference; NaN means no sel edge
    came within window of that reference edge.
    """
    sel_edges = crossings(t, sel, level, "rise")
    reference_edges = np.asarray(reference_edges, dtype=float)
    if sel_edges.size == 0:
        raise MeasurementError("sel never rose")
    if reference_edges.size == 0 or not np.all(np.isfinite(reference_edges)):
        raise MeasurementError("no reference edges to time the select against")
    index = np.searchsorted(sel_edges, reference_edges)
    before = sel_edges[np.clip(index - 1, 0, sel_edges.size - 1)]
    after = sel_edges[np.clip(index, 0, sel_edges.size - 1)]
    nearest = np.where(np.abs(before - reference_edges) <= np.abs(after - reference_edges), before, after)
    margins = reference_edges - nearest
    return np.where(np.abs(margins) <= window, margins, np.nan)


def longest_run(decisions):
    """Length of the longest run of equal values."""
    longest = current = 0
    previous = None
    for decision in decisions:
        current = current + 1 if decision == previous else 1
        previous = decision
        longest = max(longest, current)
    return longest


def lock_verdict(errors_s, misses, margins_s, gains, codes, lock_code, decisions, window=16, max_error_s=5e-12,
                 tracking_gain=9, max_code_offset=0.5, max_equal_decisions=8):
    """Lock over the last `window` reference cycles: no miss, every injected edge timed by the reference
    (sel rose before ref_g), every injected-edge error within max_error_s, the gain at the tracking gain, the
    integrator code within max_code_offset of the calibrated lock code, and the detector's decisions (1 early,
    0 late) of both kinds with no run of more than max_equal_decisions equal ones. decisions must be given;
    None leaves the two decision checks out, for a log that holds no decision.

    Returns the verdict, the check of each condition, and the worst figures of the window.
    """
    judged = decisions is not None
    if not judged:
        decisions = np.zeros(len(errors_s))
    columns = [np.asarray(values, dtype=float) for values in (errors_s, misses, margins_s, gains, codes, decisions)]
    if any(column.ndim != 1 for column in columns) or len({column.size for column in columns}) != 1:
        raise MeasurementError("the cycle columns must be 1-D and of one length")
    if columns[0].size < window:
        raise MeasurementError(f"fewer than {window} cycles to judge lock")
    if not all(np.all(np.isfinite(columns[i])) for i in (0, 1, 3, 4, 5)):
        raise MeasurementError("non-finite error, miss, gain, code or decision")
    if not set(np.unique(columns[1])) <= {0, 1}:
        raise MeasurementError("misses must be 0 or 1")
    if not set(np.unique(columns[5])) <= {0, 1}:
        raise MeasurementError("decisions must be 0 (late) or 1 (early)")
    errors_s, misses, margins_s, gains, codes, decisions = (column[-window:] for column in columns)
    if not np.isfinite(lock_code):
        raise MeasurementError("non-finite lock code")
    timed = np.isfinite(margins_s)
    figures = {
        "worst_error_ps": float(errors_s[np.argmax(np.abs(errors_s))] * 1e12),
        "select_margin_ps": float(np.min(margins_s[timed]) * 1e12) if timed.any() else float("nan"),
        "misses": int(misses.sum()),
        "code_offset": float(codes[np.argmax(np.abs(codes - lock_code))] - lock_code),
        "lowest_gain": int(gains.min()),
        "early_decisions": int(decisions.sum()),
        "longest_run": longest_run(decisions.tolist()),
    }
    checks = {
        "no_miss": bool(misses.sum() == 0),
        "reference_timed": bool(timed.all() and np.all(margins_s > 0)),
        "error": bool(np.max(np.abs(errors_s)) <= max_error_s),
        "tracking_gain": bool(np.all(gains == tracking_gain)),
        "code": bool(np.max(np.abs(codes - lock_code)) <= max_code_offset),
    }
    if judged:
        checks["both_decisions"] = bool(0 < decisions.sum() < decisions.size)
        checks["decision_runs"] = figures["longest_run"] <= max_equal_decisions
    else:
        del figures["early_decisions"], figures["longest_run"]
    return all(checks.values()), checks, figures


def return_map_slope(errors_s, settled_s, minimum_cycles=3):
    """Slope of the injected ring's return map from the injected-edge errors of the cycles that follow a phase
    step, the first of them the stepped cycle: the least-squares ratio of each deviation from the settled error
    to the one before it. A negative slope means the error changes sign from cycle to cycle."""
    errors_s = np.asarray(errors_s, dtype=float)
    if errors_s.ndim != 1 or errors_s.size < minimum_cycles:
        raise MeasurementError(f"the return map needs at least {minimum_cycles} cycles after the step")
    if not (np.all(np.isfinite(errors_s)) and np.isfinite(settled_s)):
        raise MeasurementError("non-finite error in the return map")
    deviations = errors_s - settled_s
    before, after = deviations[:-1], deviations[1:]
    if np.sum(before ** 2) == 0:
        raise MeasurementError("no deviation from the settled error after the step")
    return float(np.sum(before * after) / np.sum(before ** 2))


def step_response_error_pct(reference_errors_s, model_errors_s, reference_before_s, model_before_s):
    """Disagreement of a model with a reference run on a phase step: the rms difference of the per-cycle change of
    the injected-edge error, in percent of the reference's rms change. Each run's errors start at the stepped
    cycle, and its error in the cycle before the step gives the first change."""
    reference = np.asarray(reference_errors_s, dtype=float)
    model = np.asarray(model_errors_s, dtype=float)
    if reference.ndim != 1 or reference.shape != model.shape or reference.size < 2:
        raise MeasurementError("the step responses must be 1-D, of one length and of at least two cycles")
    values = np.concatenate([reference, model, [reference_before_s, model_before_s]])
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite error in a step response")
    reference_changes = np.diff(np.concatenate([[reference_before_s], reference]))
    model_changes = np.diff(np.concatenate([[model_before_s], model]))
    scale = np.sqrt(np.mean(reference_changes ** 2))
    if scale == 0:
        raise MeasurementError("the reference run's error did not change after the step")
    return float(100 * np.sqrt(np.mean((model_changes - reference_changes) ** 2)) / scale)


def detector_flip(errors_s, decisions, most_wrong=0.25):
    """Injected-edge error at which a bang-bang detector's decision changes: the threshold that the fewest
    decisions contradict, an early decision (1) being right below it and a late one (0) above it. Where several
    thresholds are equally good, their mean. Returns the threshold and the number of contradicting decisions."""
    errors_s = np.asarray(errors_s, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if errors_s.ndim != 1 or errors_s.shape != decisions.shape:
        raise MeasurementError("errors and decisions must be 1-D and of one length")
    if not (np.all(np.isfinite(errors_s)) and np.all(np.isfinite(decisions))):
        raise MeasurementError("non-finite error or decision")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasurementError("decisions must be 0 (late) or 1 (early)")
    if not 0 < decisions.sum() < decisions.size:
        raise MeasurementError(f"all {decisions.size} decisions are {'early' if decisions.any() else 'late'}, "
                               "so the flip is not bracketed")
    levels = np.unique(errors_s)
    candidates = np.concatenate([[levels[0] - 1e-12], (levels[:-1] + levels[1:]) / 2, [levels[-1] + 1e-12]])
    wrong = np.array([np.sum((decisions == 1) & (errors_s > threshold)) + np.sum((decisions == 0) & (errors_s < threshold))
                      for threshold in candidates])
    if wrong.min() > most_wrong * decisions.size:
        raise MeasurementError(f"{wrong.min()} of {decisions.size} decisions contradict every threshold")
    return float(np.mean(candidates[wrong == wrong.min()])), int(wrong.min())


def output_delays(t, clock, output, level, window):
    """Delay of every change of a clocked output, either way, from the last rising clock edge before it within
    window; changes with no clock edge in the window are left out."""
    clock_edges = crossings(t, clock, level, "rise")
    changes = np.sort(np.concatenate([crossings(t, output, level, "rise"), crossings(t, output, level, "fall")]))
    if clock_edges.size == 0:
        raise MeasurementError("the clock never rose")
    index = np.searchsorted(clock_edges, changes) - 1
    delays = changes[index >= 0] - clock_edges[index[index >= 0]]
    delays = delays[delays <= window]
    if delays.size == 0:
        raise MeasurementError("the output never changed within the window after a clock edge")
    return delays


def opening_delays(t, fb, sel, level, reference_edges, window):
    """For each reference edge, the delay from the falling fb before the select's opening to that opening, the
    rising sel last before the edge. Both must lie within window of what follows them."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    if reference_edges.ndim != 1 or reference_edges.size == 0 or not np.all(np.isfinite(reference_edges)):
        raise MeasurementError("no reference edge to find the select's opening before")
    fb_falls = crossings(t, fb, level, "fall")
    sel_rises = crossings(t, sel, level, "rise")
    delays = []
    for edge in reference_edges:
        opened = sel_rises[(sel_rises < edge) & (sel_rises >= edge - window)]
        if opened.size == 0:
            raise MeasurementError(f"the select does not open within {window:g} s before the edge at {edge:g} s")
        falls = fb_falls[(fb_falls < opened[-1]) & (fb_falls >= opened[-1] - window)]
        if falls.size == 0:
            raise MeasurementError(f"fb does not fall within {window:g} s before the opening at {opened[-1]:g} s")
        delays.append(opened[-1] - falls[-1])
    return np.array(delays)


def close_margins(t, n1, fb, sel, selb, level, injected_falls, ring_period):
    """For each injected falling n1, the falling fb that follows it less the later of the rising selb and the
    falling sel that close its window.

    Until sel falls the reference branch holds n1 low and the ring's own pull-up is cut, so a negative margin
    means the window closed after the ring wanted n1 to rise. The window is the one whose rising sel came last
    before the injection; its close and the fb edge must come within ring_period of the injection, or it raises.
    """
    t, n1 = _checked(t, n1)
    for wave in (fb, sel, selb):
        _checked(t, wave)
    injected_falls = np.asarray(injected_falls, dtype=float)
    if injected_falls.ndim != 1 or injected_falls.size == 0 or not np.all(np.isfinite(injected_falls)):
        raise MeasurementError("no injected edge to judge the window's close against")
    if not ring_period > 0:
        raise MeasurementError("the ring period must be positive")
    n1_falls = crossings(t, n1, level, "fall")
    fb_falls = crossings(t, fb, level, "fall")
    sel_rises = crossings(t, sel, level, "rise")
    closes = {"sel": crossings(t, sel, level, "fall"), "selb": crossings(t, selb, level, "rise")}
    margins = []
    for injection in injected_falls:
        if n1_falls.size == 0 or np.min(np.abs(n1_falls - injection)) > 1e-12:
            raise MeasurementError(f"n1 does not fall at the injection at {injection:g} s")
        opened = sel_rises[sel_rises < injection]
        if opened.size == 0:
            raise MeasurementError(f"no select opens before the injection at {injection:g} s")
        stop = injection + ring_period
        close = []
        for name, times in closes.items():
            later = times[(times > opened[-1]) & (times <= stop)]
            if later.size == 0:
                raise MeasurementError(f"the window of the injection at {injection:g} s has no {name} close")
            close.append(later[0])
        if close[0] <= injection:
            raise MeasurementError(f"the window closed before the injection at {injection:g} s")
        fb = fb_falls[(fb_falls > injection) & (fb_falls <= stop)]
        if fb.size == 0:
            raise MeasurementError(f"fb does not fall within a ring period of the injection at {injection:g} s")
        margins.append(fb[0] - max(close))
    return np.array(margins)


def stage_pair_delay(n1_rises, fb_rises, windows):
    """Median delay from a rising n1 to the next rising fb, over ring cycles outside the select windows."""
    delays = []
    for rise in n1_rises:
        if any(start - 1e-12 <= rise <= stop for start, stop in windows):
            continue
        later = fb_rises[fb_rises > rise]
        if later.size:
            delays.append(later[0] - rise)
    if len(delays) < 3:
        raise MeasurementError("fewer than three free ring cycles")
    delays = np.array(delays)
    return float(np.median(delays[delays < 2 * np.median(delays)]))


def select_delays(n1_rises, sel_rises):
    """Worst delay from a rising n1 to the rising sel that it sets, over every select pulse."""
    n1_rises = np.asarray(n1_rises, dtype=float)
    worst = None
    for sel in np.asarray(sel_rises, dtype=float):
        before = n1_rises[n1_rises < sel]
        if before.size == 0:
            raise MeasurementError(f"select at {sel:g} s has no n1 edge before it")
        delay = sel - before[-1]
        worst = delay if worst is None else max(worst, delay)
    if worst is None:
        raise MeasurementError("no select pulse")
    return worst
