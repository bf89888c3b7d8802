import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import lock

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl" / "model_transfer_tb.sv"
REFERENCE_GHZ = 0.25
COLUMNS = ["cycle", "reference_ps", "error_ps", "jitter_ps", "select_timed", "miss", "gain"]
# modulation periods in reference cycles, 0.5 to 31.25 MHz, each a whole number of cycles so that the lock-in
# window holds whole periods
SWEEP = (500, 250, 125, 100, 80, 64, 50, 40, 32, 25, 20, 16, 12, 10, 8)
# 4 ps of reference phase from 5 MHz up, and below it the same largest period change, 0.50 ps, since a phase of
# a few ps at 1 MHz moves the period by less than the loop's own wander resolves in a window
AMPLITUDE_PS = 4.0
FLAT_CYCLES = 50
SETTLE_CYCLES = 400
WINDOW_CYCLES = 40000
LEAST_PERIODS = 8
# whole modulation periods tried inside a bracket of the -3 dB point, in each of two rounds
REFINE_POINTS = 6
# the noise budget's N, over whose ring cycles the framed edge accumulates its jitter_rms_ps
BUDGET_DIVIDER = 20
HALF_POWER = 1 / math.sqrt(2)
RUNS_AT_ONCE = 4


class TransferError(ValueError):
    pass


def read_rows(text):
    """The bench's per-injection columns as an array, and its count of failed model checks."""
    lines = text.splitlines()
    try:
        start = lines.index(",".join(COLUMNS))
    except ValueError as error:
        raise TransferError("the bench printed no cycle header") from error
    rows = []
    for line in lines[start + 1:]:
        if not re.match(r"^\d+,", line):
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TransferError(f"garbled cycle line {line!r}")
        try:
            values = [float(value) for value in fields]
        except ValueError as error:
            raise TransferError(f"garbled cycle line {line!r}") from error
        if not all(map(math.isfinite, values)):
            raise TransferError(f"non-finite value in {line!r}")
        rows.append(values)
    checks = re.findall(r"^check_failures = (\d+)$", text, re.MULTILINE)
    if not checks:
        raise TransferError("the bench printed no check_failures")
    if not rows:
        raise TransferError("the bench printed no cycle")
    return np.array(rows), int(checks[-1])


def response(rows, modulation_cycles, tracking_gain, settle=SETTLE_CYCLES):
    """Complex transfer at the modulation frequency from the reference's phase to the ring's own phase, the latter
    without the ring's random period noise, by lock-in over the whole modulation periods after settle cycles.

    Each reference period P[k] is the time between framed injections k - 1 and k, and the ring's own time over
    the same cycle is P[k] + e[k], e being the injected-edge error. The noise the ring accumulated over the cycle is
    taken out of the output, since it does not come from the stimulus. Both phases are sums of these periods, so
    their ratio at the modulation frequency is the ratio of the periods'."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != len(COLUMNS):
        raise TransferError(f"rows of {len(COLUMNS)} columns expected")
    column = dict(zip(COLUMNS, rows.T))
    if not np.all(np.diff(column["cycle"]) == 1):
        raise TransferError("the injections are not consecutive")
    periods = (len(rows) - 1 - settle) // modulation_cycles
    if periods < LEAST_PERIODS:
        raise TransferError(f"{len(rows)} cycles hold {max(periods, 0)} whole modulation periods after settling, "
                            f"fewer than {LEAST_PERIODS}")
    window = slice(settle, settle + periods * modulation_cycles)
    judged = slice(settle, settle + periods * modulation_cycles + 1)
    if np.any(column["select_timed"][judged]) or np.any(column["miss"][judged]):
        raise TransferError("a framed edge was timed by the select or missed after settling")
    if np.any(column["gain"][judged] != tracking_gain):
        raise TransferError(f"the gain left the tracking gain {tracking_gain} after settling")

    reference = np.diff(column["reference_ps"])[window]
    own = reference + (column["error_ps"] - column["jitter_ps"])[1:][window]
    phase = np.exp(-2j * np.pi * np.arange(reference.size) / modulation_cycles)
    stimulus = np.sum((reference - reference.mean()) * phase)
    if not abs(stimulus) > 1e-6 * reference.size:
        raise TransferError("the reference carries no modulation")
    return np.sum((own - own.mean()) * phase) / stimulus


def crossing(frequencies, magnitudes):
    """The -3 dB frequency, interpolated in dB against log frequency between the highest point at or above
    -3 dB and the next, and whether the sweep ended above -3 dB, which makes its top frequency a lower bound."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.asarray(magnitudes, dtype=float)
    if frequencies.size < 2 or frequencies.shape != magnitudes.shape:
        raise TransferError("the sweep needs two points or more, each with a magnitude")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0) and np.all(np.isfinite(magnitudes))
            and np.all(magnitudes > 0)):
        raise TransferError("a sweep point is not a positive finite number")
    order = np.argsort(frequencies)
    frequencies, magnitudes = frequencies[order], magnitudes[order]
    if np.any(np.diff(frequencies) == 0):
        raise TransferError("two sweep points at one frequency")
    if not magnitudes[0] >= HALF_POWER:
        raise TransferError(f"the loop does not track at {frequencies[0] / 1e6:g} MHz, |H| = {magnitudes[0]:.3f}")
    above = np.nonzero(magnitudes >= HALF_POWER)[0][-1]
    if above == frequencies.size - 1:
        return float(frequencies[-1]), True
    level = 20 * np.log10(magnitudes[above:above + 2])
    span = np.log(frequencies[above:above + 2])
    share = (level[0] - 20 * math.log10(HALF_POWER)) / (level[0] - level[1])
    return float(math.exp(span[0] + share * (span[1] - span[0]))), False


def amplitude(modulation_cycles, amplitude_ps=AMPLITUDE_PS, flat_cycles=FLAT_CYCLES):
    """Reference phase amplitude at a modulation period, rising below the flat period to hold its period change."""
    if modulation_cycles <= flat_cycles:
        return amplitude_ps
    return amplitude_ps * math.sin(math.pi / flat_cycles) / math.sin(math.pi / modulation_cycles)


def cycle_jitter(sigma_ps, divider=BUDGET_DIVIDER):
    """Ring period noise whose sum over the noise budget's N cycles has the budget's rms."""
    if not (math.isfinite(sigma_ps) and sigma_ps >= 0):
        raise TransferError(f"jitter of {sigma_ps} ps")
    return sigma_ps / math.sqrt(divider)


def build(corner, folder, jitter_ps, include=None, sources=None, seed=None):
    include = include or lock.include_dir(corner)
    sources = sources or lock.logic_sources()
    bench_parameters = {"CYCLE_JITTER": f"{jitter_ps:.6g}"}
    if seed is not None:
        bench_parameters["JITTER_SEED"] = seed
    return lock.build("model_transfer_tb", [*sources, lock.MODEL, BENCH], include, bench_parameters, folder,
                      includes=[lock.BENCH_INCLUDES])


def run_point(binary, band, code, n, modulation_cycles, tracking_gain, amplitude_ps=None,
              window_cycles=WINDOW_CYCLES, settle=SETTLE_CYCLES, log_folder=None):
    """Transfer at one modulation period from a start at the code (real) in the band at N."""
    p, s = divmod(n, 4)
    if s > p:
        raise TransferError(f"N = {n} has S above P")
    amplitude_ps = amplitude(modulation_cycles) if amplitude_ps is None else amplitude_ps
    periods = max(LEAST_PERIODS, math.ceil(window_cycles / modulation_cycles))
    cycles = settle + periods * modulation_cycles + 1
    arguments = [f"+band={band}", f"+code={int(round(code * 256))}", f"+p={p}", f"+s={s}",
                 f"+amplitude_ps={amplitude_ps:.6g}", f"+modulation_cycles={modulation_cycles}", f"+cycles={cycles}"]
    text = lock.simulate(binary, timeout=600, arguments=arguments)
    if log_folder is not None:
        (Path(log_folder) / f"transfer_{modulation_cycles}.log").write_text(text)
    rows, failures = read_rows(text)
    if failures:
        raise TransferError(f"{failures} failed model checks at a modulation of {modulation_cycles} cycles")
    if len(rows) < cycles:
        raise TransferError(f"the bench ended after {len(rows)} of {cycles} cycles")
    return response(rows, modulation_cycles, tracking_gain, settle)


def sweep(binary, band, code, n, tracking_gain, grid=SWEEP, jobs=RUNS_AT_ONCE, log_folder=None, **options):
    """Transfer on the grid, then twice at a few whole modulation periods inside the bracket of the -3 dB point,
    as {modulation cycles: complex transfer}, with the crossing and whether it is a bound."""
    def measure(cycles_list):
        with ThreadPoolExecutor(jobs) as pool:
            return dict(zip(cycles_list, pool.map(
                lambda m: run_point(binary, band, code, n, m, tracking_gain, log_folder=log_folder, **options),
                cycles_list)))

    points = measure(sorted(grid, reverse=True))
    for _ in range(2):
        figure, bound = crossing(*frequency_magnitude(points))
        if bound:
            return points, figure, bound
        faster = max(m for m in points if REFERENCE_GHZ * 1e9 / m > figure)
        slower = min(m for m in points if REFERENCE_GHZ * 1e9 / m < figure)
        inside = sorted({int(round(m)) for m in np.linspace(faster, slower, REFINE_POINTS + 2)[1:-1]}
                        - set(points))
        if not inside:
            break
        points.update(measure(inside))
    figure, bound = crossing(*frequency_magnitude(points))
    return points, figure, bound


def frequency_magnitude(points):
    cycles = sorted(points)
    return ([REFERENCE_GHZ * 1e9 / m for m in cycles], [abs(points[m]) for m in cycles])
