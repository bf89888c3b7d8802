import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import noise_runs
from sim import detector, spice
from sim.measure import MeasurementError, cycle_counts, edge_errors, return_map_slope, select_margins

REFERENCE_HZ = 250e6
N = 20
TARGET_HZ = N * REFERENCE_HZ
# the loop bench's check step, the reference moved later
STEP_S = 20e-12
# Injections are numbered from 0, the first at the free ring's test edge. The map is read from the stepped
# injection and MAP_INJECTIONS - 1 after it. At tt the error of a run without the step still rose by about 1 ps an
# injection over those injections, a slow settling whose cause is not known, so the step's own response is the
# stepped run's error less that of a run at the same code without the step, which runs beside it.
STEP_INJECTION = 5
MAP_INJECTIONS = 4
# The search starts at the free ring's 5.0 GHz code and moves by the free ring's step a code. At tt the ring held
# at code 57 came 8 to 17 ps late, and at code 62 it ran 46 ps early and the select timed every second injection.
SEARCH_RUNS = 3
LOCK_TOLERANCE_S = 2e-12
# the ring's own edge at the stepped injection owes nothing to the step, so its deviation must be the step itself
STEP_TOLERANCE_S = 2e-12
CODE_LIMITS = (1.0, 126.0)
PROBES = "v(fb) v(ref_g) v(n1) v(sel)"


def log(message):
    print(message, file=sys.stderr, flush=True)


class LogLines:
    """A file-like sink that hands the detector bench's notes to a log function."""

    def __init__(self, sink):
        self.sink = sink

    def write(self, text):
        if text.strip():
            self.sink(text.rstrip("\n"))

    def flush(self):
        pass


class CountedBench(detector.Bench):
    """The detector bench's runs, with the DC bias points counted in the CPU time too."""

    def bias(self, code):
        def measure_bias():
            with self.slots:
                text, seconds = spice.run_counted(detector.bias_deck(self.corner, code), f"bias_{code}",
                                                  self.folder / "bias")
            with self.lock:
                runs, total = self.profile.get("bias", (0, 0.0))
                self.profile["bias"] = (runs + 1, total + seconds)
            return detector.bias_values(text, self.corner.vdd)
        return self.cached(self.biases, code, measure_bias)

    def cpu_minutes(self):
        with self.lock:
            return sum(seconds for _, seconds in self.profile.values()) / 60


def interpolated_bias(low, high, fraction):
    """Starving gate voltages a fraction of the way from one code's to the next, which the filtered dither of the
    modulator gives at a fractional code."""
    if not 0.0 <= fraction <= 1.0:
        raise ValueError(f"fraction {fraction} lies outside 0 to 1")
    return {name: low[name] + fraction * (high[name] - low[name]) for name in ("vn", "vp")}


def pulse_trains(end, injections, step_injection=None, step=STEP_S):
    """Reference source pulses one reference period apart, the first reaching ref_g at the free ring's test edge,
    moved later by step from step_injection on, and tc pulses framing each, placed where the ring's own edge is
    expected. tc comes from the ring's divider, so it moves with the ring, one injection after the reference."""
    period = 1 / REFERENCE_HZ
    references, tcs = [], []
    for k in range(injections):
        moved = step if step_injection is not None and k >= step_injection else 0.0
        follows = step if step_injection is not None and k > step_injection else 0.0
        references.append((end.test - end.reference_delay + k * period + moved, period / 2))
        tcs.append((end.tc[0] + k * period + follows, end.tc[1]))
    return references, tcs


def injected_errors(waves, vdd, end, injections):
    """Own fb edge less ref_g at each injection, the loop bench's injected-edge error, with the select margins and
    the ring cycles between injections; an injection timed by the select or a miscount raises."""
    try:
        t, ref_g, fb, sel = waves["time"], waves["v(ref_g)"], waves["v(fb)"], waves["v(sel)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    start = end.test - 0.5 / REFERENCE_HZ
    edges, errors = edge_errors(t, ref_g, fb, vdd / 2, start=start)
    if edges.size != injections:
        raise MeasurementError(f"ref_g rose {edges.size} times, against {injections} injections")
    margins = select_margins(t, sel, ref_g, vdd / 2, edges, window=1 / TARGET_HZ)
    if not np.all(np.isfinite(margins) & (margins > 0)):
        raise MeasurementError("an injection was timed by the select: margins "
                               + ", ".join(f"{m * 1e12:.1f}" for m in margins) + " ps")
    # counted from half a ring period after each injection, since an own edge may come either side of ref_g
    counts = cycle_counts(t, fb, vdd / 2, edges + 0.5 / TARGET_HZ)
    if np.any(counts != N):
        raise MeasurementError(f"ring cycles between injections {counts.tolist()}, against {N}")
    return errors, margins


def settled_error(held, start=STEP_INJECTION, count=MAP_INJECTIONS):
    """Mean error of the run without the step over the injections that the map reads, and its rise from the
    first of them to the last."""
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < start + count or count < 2:
        raise MeasurementError(f"need {start + count} injections, not {held.size}")
    window = held[start: start + count]
    if not np.all(np.isfinite(window)):
        raise MeasurementError("non-finite error in the run without the step")
    return float(window.mean()), float(window[-1] - window[0])


def step_deviations(stepped, held, start=STEP_INJECTION, count=MAP_INJECTIONS, step=STEP_S,
                    tolerance=STEP_TOLERANCE_S):
    """The step's own response: the stepped run's errors less those of the run without it, from the stepped
    injection on. The first must be the step, the reference come later by step; anything else raises."""
    stepped, held = np.asarray(stepped, dtype=float), np.asarray(held, dtype=float)
    if stepped.ndim != 1 or stepped.shape != held.shape or stepped.size < start + count:
        raise MeasurementError(f"need {start + count} injections in both runs")
    if not (np.all(np.isfinite(stepped)) and np.all(np.isfinite(held))):
        raise MeasurementError("non-finite error in a run")
    if np.any(np.abs(stepped[:start] - held[:start]) > 0.2e-12):
        raise MeasurementError("the two runs differ before the step")
    deviations = stepped[start: start + count] - held[start: start + count]
    if abs(deviations[0] + step) > tolerance:
        raise MeasurementError(f"the stepped injection moved by {deviations[0] * 1e12:+.2f} ps, against "
                               f"{-step * 1e12:+.2f} ps")
    return deviations


def first_move(settled, gain):
    """Codes from a run's code to zero error, from the free ring's step a code in parts of its frequency, as if
    the injection took the whole error: a ring faster by gain makes its N cycles gain T_ref sooner."""
    if not (math.isfinite(gain) and gain > 0 and math.isfinite(settled)):
        raise MeasurementError(f"free ring step {gain} a code, settled error {settled}")
    return settled / (gain / REFERENCE_HZ)


def injection_beta(slope):
    """Injection strength from the return map's slope. The injection leaves (1 - beta) of the error it meets, so
    the next error's deviation from the settled one is (1 - beta) of this one's, and beta = 1 - slope. A slope of
    magnitude 1 or more is an injection that does not pull the ring in, and raises."""
    if not math.isfinite(slope) or abs(slope) >= 1:
        raise MeasurementError(f"return map slope {slope} leaves no stable injection")
    return 1.0 - slope


def lock_code(points):
    """Code at which the settled error crosses zero, on the line through the two points nearest zero error; the
    error must fall with the code, since a higher code runs the ring faster."""
    if len(points) < 2:
        raise MeasurementError("the lock search needs two runs")
    (code_a, error_a), (code_b, error_b) = sorted(sorted(points, key=lambda point: abs(point[1]))[:2])
    if not all(math.isfinite(value) for value in (code_a, error_a, code_b, error_b)) or code_a == code_b:
        raise MeasurementError(f"lock search points {points}")
    slope = (error_b - error_a) / (code_b - code_a)
    if slope >= 0:
        raise MeasurementError(f"the settled error rises with the code: {error_a * 1e12:+.2f} ps at "
                               f"{code_a:.3f}, {error_b * 1e12:+.2f} ps at {code_b:.3f}")
    return code_a - error_a / slope


class Runs:
    def __init__(self, corner, folder, sink, slots=None):
        self.corner = corner
        self.sink = sink
        self.bench = CountedBench(corner, LogLines(sink), slots=slots or noise_runs.RUNNING, folder=folder)
        self.end = None
        self.count = 0

    def bias(self, code):
        low = int(math.floor(code))
        return interpolated_bias(self.bench.bias(low), self.bench.bias(low + 1), code - low)

    def injected(self, code, step):
        """One run at a fractional code, with the reference step or without it: the errors of every injection,
        and their select margins."""
        injections = STEP_INJECTION + MAP_INJECTIONS
        references, tcs = pulse_trains(self.end, injections, STEP_INJECTION if step else None)
        stop = references[-1][0] + self.end.reference_delay + 3 / TARGET_HZ
        name = f"code_{code:.3f}_" + ("stepped" if step else "held")
        deck = detector.deck(self.corner, self.end.band, self.bias(code), stop, probes=PROBES,
                             reference_pulses=references, tc_pulses=tcs)
        _, waves = self.bench.simulate(deck, self.bench.folder / name, "injected")
        errors, margins = injected_errors(waves, self.corner.vdd, self.end, injections)
        with self.bench.lock:
            self.count += 1
        self.sink(f"code {code:.3f} {'stepped' if step else 'held'}: errors "
                  + " ".join(f"{e * 1e12:+.2f}" for e in errors) + f" ps, least select margin "
                  f"{margins.min() * 1e12:.1f} ps (schematic)")
        return errors, margins

    def pair(self, code):
        """The runs with and without the step at one code, side by side. A stepped run that cannot be read is
        returned as its error, since away from lock the search needs only the run without the step."""
        def stepped_run():
            try:
                return self.injected(code, True)
            except MeasurementError as error:
                self.sink(f"code {code:.3f} stepped: {error}")
                return error
        with ThreadPoolExecutor(2) as pool:
            stepped = pool.submit(stepped_run)
            held = self.injected(code, False)
            return stepped.result(), held


def measure_injection(corner, folder, sink=log, slots=None):
    runs = Runs(corner, folder, sink, slots)
    bench = runs.bench
    band, free_code = detector.calibrated_setting(bench.frequency, TARGET_HZ)
    runs.end, _, _, _ = bench.free_end("injection", band, free_code)
    sink(f"free ring: band {band} code {free_code} at {runs.end.frequency / 1e9:.4f} GHz, reference path "
         f"{runs.end.reference_delay * 1e12:.1f} ps (schematic)")

    # lock search at held fractional codes
    gain = bench.frequency(band, free_code) / bench.frequency(band, free_code - 1) - 1
    points = []
    code = float(free_code)
    for run in range(SEARCH_RUNS):
        if run == 1:
            code += first_move(points[0][1], gain)
        elif run > 1:
            code = lock_code(points)
        if not CODE_LIMITS[0] <= code <= CODE_LIMITS[1]:
            raise MeasurementError(f"the lock code {code:.3f} lies outside the codes")
        stepped, (held, _) = runs.pair(code)
        settled, rise = settled_error(held)
        points.append((code, settled))
        if abs(settled) <= LOCK_TOLERANCE_S:
            if isinstance(stepped, MeasurementError):
                raise stepped
            stepped, margins = stepped
            break
    else:
        raise MeasurementError(f"no pair of {SEARCH_RUNS} settled within {LOCK_TOLERANCE_S * 1e12:g} ps of the "
                               "reference: " + ", ".join(f"{e * 1e12:+.2f} ps at {c:.3f}" for c, e in points))

    deviations = step_deviations(stepped, held)
    slope = return_map_slope(deviations, 0.0)
    beta = injection_beta(slope)
    result = {
        "band": band,
        "free_code": free_code,
        "lock_code": code,
        "settled_error_ps": settled * 1e12,
        "settled_rise_ps": rise * 1e12,
        "deviations_ps": [float(e * 1e12) for e in deviations],
        "select_margin_ps": float(margins.min() * 1e12),
        "return_map_slope": slope,
        "injection_beta": beta,
        "injected_runs": runs.count,
        "cpu_minutes": bench.cpu_minutes(),
    }
    sink(f"injection at band {band} code {code:.3f}: error without the step {settled * 1e12:+.2f} ps on average, "
         f"rising {rise * 1e12:+.2f} ps, over the injections of the map, deviations after the {STEP_S * 1e12:g} ps "
         f"step " + " ".join(f"{e:+.2f}" for e in result["deviations_ps"]) + f" ps, return map slope "
         f"{slope:+.3f}, beta {beta:.3f}, {runs.count} injected runs, {result['cpu_minutes']:.2f} CPU minutes "
         "(schematic, DAC code held)")
    return result


def measure(corner, folder, log):
    """The injected ring's return map after a reference step at the 5.0 GHz lock point, the starving gates held at
    the fractional code where the error without the step averages within LOCK_TOLERANCE_S of zero, and the
    injection strength beta = 1 - slope."""
    return measure_injection(corner, folder, log)


def report(result):
    print(f"injection_return_map_slope = {result['return_map_slope']:.3f}")
    print(f"injection_beta = {result['injection_beta']:.3f}")
    print(f"injection_lock_code = {result['lock_code']:.3f}")
    print(f"injection_settled_error_ps = {result['settled_error_ps']:.2f}")
    print(f"injection_cpu_minutes = {result['cpu_minutes']:.2f}")


def main():
    started = time.time()
    corner = spice.corner_from_environment()
    report(measure(corner, corner.workdir / "injection", log))
    log(f"wall time {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        log(f"injection runs failed: {error}")
        sys.exit(1)
