import argparse
import cmath
import csv
import math
import re
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import logic, model_blocks, tuning
from model import bandwidth, detector_runs, injection_runs, lock, noise_budget, parameters, relock, transfer
from sim import code_search, measure, ring, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOISE_RECORD = CASES / "noise_budget.csv"
LOOP_BENCH = logic.LOOP_BENCH
DRIFT_STEP = 20.0
LOWEST_TEMPERATURE = -40.0
HIGHEST_TEMPERATURE = 125.0
RANGE_GHZ = (3.0, 5.0)
REFERENCE_GHZ = 0.25
DIVIDERS = range(12, 21)
TRIAL_CODE = ring.BAND_TRIAL_CODE
# the band search's fast count, 2050 of a 2048-cycle window, and the targets' distance from its threshold
FAST_RATIO = 2050 / 2048
COUNT_MARGIN = 1e-3
# the second code of a drift point, for the ring's own slope there
SLOPE_CODES = 8
# ring runs at a time; the noise budget runs its own two after them
RING_RUNS_AT_ONCE = 2
# N measured for the bandwidth, those of the highest linearised figures, since the detector's noise and the dither
# order them differently
MEASURED_POINTS = 3
# the trial code runs where a band's estimate from its ends lies this near the range, so the band rule reads a
# measured point
TRIAL_MARGIN = 1.1
# a lock code of N = 12 to 20 has its own ring run unless its band has one this near
LOCK_POINT_CODES = 4
class ModelBenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def first_fast_code(table, band, target_ghz):
    """The code at which the band search ends: the lowest code that counts fast for the target."""
    return max(1, math.ceil(table.code_for(band, target_ghz * FAST_RATIO)))


def search_extremes(table, low_ghz=RANGE_GHZ[0], high_ghz=RANGE_GHZ[1], margin=COUNT_MARGIN):
    """Band and code of the highest and of the lowest code that the band search selects for a target within the
    range: the slowest band fast at the trial code, then its first fast code. In a band the code rises with the
    target, so the ends of the band's share of the range give its extremes."""
    trial = [table.frequency(band, TRIAL_CODE) for band in range(parameters.BANDS)]
    highest = lowest = None
    for band in range(parameters.BANDS):
        top = min(trial[band] / FAST_RATIO * (1 - margin), high_ghz)
        bottom = max(trial[band + 1] / FAST_RATIO * (1 + margin), low_ghz) if band + 1 < parameters.BANDS else low_ghz
        if top < bottom:
            continue
        for end, target in (("highest", top), ("lowest", bottom)):
            code = first_fast_code(table, band, target)
            if end == "highest" and (highest is None or code > highest[1]):
                highest = (band, code, target)
            if end == "lowest" and (lowest is None or code < lowest[1]):
                lowest = (band, code, target)
    if highest is None:
        raise ModelBenchError(f"no band's share of {low_ghz:g} to {high_ghz:g} GHz")
    return {"highest": highest, "lowest": lowest}


def moved_temperatures(temperature):
    """20 C either way at the corner temperature where the range allows it, else inward, as the relock cases."""
    moved = []
    if temperature - DRIFT_STEP >= LOWEST_TEMPERATURE:
        moved.append(temperature - DRIFT_STEP)
    if temperature + DRIFT_STEP <= HIGHEST_TEMPERATURE:
        moved.append(temperature + DRIFT_STEP)
    return moved


def unit_code(units, value):
    """Real code at which the DAC gives value units, straight on beyond the ends."""
    units = list(units)
    if value <= units[0]:
        return (value - units[0]) / (units[1] - units[0])
    for code in range(len(units) - 1):
        if value <= units[code + 1]:
            return code + (value - units[code]) / (units[code + 1] - units[code])
    return len(units) - 1 + (value - units[-1]) / (units[-1] - units[-2])


def code_shift(units, code, other_code, frequency, other_frequency, moved_frequency):
    """Code shift at a fixed code that a moved frequency stands for, on a power of the DAC current through the
    ring's runs at two codes: f = f_a (u / u_a)^k."""
    if code == other_code:
        raise ModelBenchError("the slope needs two codes")
    for value in (frequency, other_frequency, moved_frequency):
        if not (math.isfinite(value) and value > 0):
            raise ModelBenchError(f"a ring frequency of {value}")
    power = math.log(other_frequency / frequency) / math.log(units[other_code] / units[code])
    if not power > 0:
        raise ModelBenchError(f"the ring does not speed up from code {min(code, other_code)} to "
                              f"{max(code, other_code)}")
    return unit_code(units, units[code] * (moved_frequency / frequency) ** (1 / power)) - code


def drift_per_degree(units, code, other_code, runs, temperature):
    """Code shift per degree at a fixed code on each side of the corner temperature, from runs keyed by (code,
    temperature): {'hot': ..., 'cold': ...} for the sides that were run."""
    drifts = {}
    for (run_code, run_temperature), frequency in runs.items():
        if run_code != code or run_temperature == temperature:
            continue
        shift = code_shift(units, code, other_code, runs[(code, temperature)], runs[(other_code, temperature)],
                           frequency)
        drifts["hot" if run_temperature > temperature else "cold"] = shift / (run_temperature - temperature)
    if not drifts:
        raise ModelBenchError(f"no run at a moved temperature for code {code}")
    return drifts


DRIFT_LINE = r"^localparam real {name} \[8\] = '\{{([^}}]*)\}};$"


def with_drift(text, band, drifts, note):
    """A corner include with one band's drift per degree replaced by the measured sides, and a line naming them."""
    for side, name in (("hot", "DriftHot"), ("cold", "DriftCold")):
        pattern = re.compile(DRIFT_LINE.format(name=name), re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise ModelBenchError(f"the include holds {len(found)} {name} lines")
        values = [float(value) for value in found[0].split(",")]
        if len(values) != parameters.BANDS:
            raise ModelBenchError(f"{name} holds {len(values)} values")
        if side in drifts:
            values[band] = drifts[side]
        line = f"localparam real {name} [8] = " + parameters.real_list(values) + ";"
        text = pattern.sub(lambda _: line, text)
    return text.replace("localparam real DriftHot", f"// {note}\nlocalparam real DriftHot", 1)


def include_value(text, name):
    found = re.findall(rf"^localparam (?:real|int) {name} = ([-+0-9.eE]+);$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelBenchError(f"the include holds {len(found)} {name} lines")
    return float(found[0])


def recorded_jitter(corner, path=NOISE_RECORD):
    """The noise budget's recorded estimate at a corner and the run that made it."""
    path = Path(path)
    if not path.is_file():
        raise ModelBenchError(f"missing noise budget record {path}")
    with path.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("corner") == corner]
    if len(rows) != 1:
        raise ModelBenchError(f"{path} holds {len(rows)} rows for corner {corner}")
    try:
        value = float(rows[0]["jitter_rms_ps"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelBenchError(f"garbled row {rows[0]} in {path}") from error
    if not (math.isfinite(value) and value > 0):
        raise ModelBenchError(f"jitter {value} ps in {path}")
    return value, rows[0].get("run", "")


def log_slope(table, band, code):
    """d ln f / d code of the model's tuning at a code."""
    return math.log(table.frequency(band, code + 0.5) / table.frequency(band, code - 0.5))


LinearisedPoint = namedtuple("LinearisedPoint", "bandwidth n band code gain lock_code")


def linearised_points(table, sigma_ps, filter_ps, step=None):
    """The linearised tracking bandwidth at the band search's band and code for each N of 12 to 20, with the code
    at which the band runs at N times the reference."""
    figures = []
    for n in DIVIDERS:
        target = n * REFERENCE_GHZ
        band = max(b for b in range(parameters.BANDS) if table.frequency(b, TRIAL_CODE) >= target * FAST_RATIO)
        code = first_fast_code(table, band, target)
        period_ps = 1000 / REFERENCE_GHZ
        gain = bandwidth.loop_gain(sigma_ps, period_ps, log_slope(table, band, code), step)
        figures.append(LinearisedPoint(bandwidth.bandwidth_hz(gain, filter_ps, period_ps), n, band, code, gain,
                                       table.code_for(band, target)))
    return figures


def worst_bandwidth(table, sigma_ps, filter_ps, step=None):
    """The highest linearised tracking bandwidth over N = 12 to 20, and where."""
    return max(linearised_points(table, sigma_ps, filter_ps, step))


def measured_bandwidth(corner, folder, include, points, sigma_ps):
    """The highest -3 dB frequency of the jitter transfer of the logic closed around the model over the given
    points, the framed edge carrying the noise budget's jitter at N = 20 as ring period noise: (frequency, whether
    it is a bound, point)."""
    binary = transfer.build(corner, folder / "build", transfer.cycle_jitter(sigma_ps), include=include)
    figures = []
    for point in points:
        runs = folder / f"n{point.n}"
        runs.mkdir(parents=True, exist_ok=True)
        measured, figure, bound = transfer.sweep(binary, point.band, point.lock_code, point.n,
                                                 bandwidth.tracking_gain(), log_folder=runs)
        for cycles, value in sorted(measured.items(), reverse=True):
            log(f"N = {point.n} transfer at {REFERENCE_GHZ * 1e3 / cycles:.3f} MHz: |H| {abs(value):.4f} "
                f"({20 * math.log10(abs(value)):+.2f} dB), {math.degrees(cmath.phase(value)):+.1f} deg (model)")
        log(f"N = {point.n}, band {point.band} from lock code {point.lock_code:.3f}: {figure / 1e6:.3f} MHz"
            + (", a lower bound at the sweep's top" if bound else "") + f", linearised {point.bandwidth / 1e6:.3f}")
        figures.append((figure, bound, point))
    return highest_measured(figures)


def highest_measured(figures):
    """The measurement of the highest bandwidth; a bound counts as above every crossing."""
    if not figures:
        raise ModelBenchError("no bandwidth was measured")
    return max(figures, key=lambda figure: (figure[1], figure[0]))


def ring_runs(corner, keys, guesses, pool):
    """Free-running frequencies in Hz keyed by (band, code, temperature), each run from its guess in Hz."""
    keys = sorted(keys)

    def run(key):
        band, code, temperature = key
        result = tuning.run_point(corner, band, code, guesses[key], None if temperature == corner.temp else temperature)
        return result["frequency"]

    frequencies = dict(zip(keys, pool.map(run, keys)))
    for (band, code, temperature), frequency in sorted(frequencies.items()):
        log(f"ring band {band} code {code} at {temperature:g} C: {frequency / 1e9:.5f} GHz (schematic)")
    return frequencies


def band_end_runs(corner, pool):
    """Every band at code 0 and the top code, in Hz keyed by (band, code, temperature), as the tuning bench runs
    them."""
    slowest = tuning.slowest_codes(corner, pool)
    tops = {band: pool.submit(tuning.run_point, corner, band, parameters.TOP_CODE,
                              slowest[(band, 0)]["frequency"] * tuning.TOP_SPEED_UP)
            for band in range(parameters.BANDS)}
    frequencies = {(band, 0, corner.temp): slowest[(band, 0)]["frequency"] for band in range(parameters.BANDS)}
    frequencies.update({(band, parameters.TOP_CODE, corner.temp): job.result()["frequency"]
                        for band, job in tops.items()})
    for (band, code, temperature), frequency in sorted(frequencies.items()):
        log(f"ring band {band} code {code} at {temperature:g} C: {frequency / 1e9:.5f} GHz (schematic)")
    return frequencies


def trial_bands(frequencies, temperature, low_ghz=RANGE_GHZ[0], high_ghz=RANGE_GHZ[1], margin=TRIAL_MARGIN):
    """Bands whose frequency at the trial code, estimated from their ends, lies within margin of the range, so
    that the band rule reads a measured point where it decides."""
    chosen = []
    for band in range(parameters.BANDS):
        ends = {code: frequencies[(band, code, temperature)] / 1e9 for code in (0, parameters.TOP_CODE)}
        estimate = code_search.frequency_at(ends, TRIAL_CODE)
        if low_ghz / margin <= estimate <= high_ghz * margin:
            chosen.append(band)
    return chosen


def table_rows(frequencies):
    """Tuning rows (band, code, temperature, GHz) of ring runs in Hz keyed by (band, code, temperature)."""
    rows = []
    for (band, code, temperature), frequency in sorted(frequencies.items()):
        if not (isinstance(frequency, float) and math.isfinite(frequency) and frequency > 0):
            raise ModelBenchError(f"band {band} code {code} at {temperature:g} C ran at {frequency!r} Hz")
        rows.append((band, code, float(temperature), frequency / 1e9))
    return rows


def search_band(table, target_ghz):
    """The band of the plan's rule: the slowest that counts fast at the trial code, band 0 if none does."""
    fast = [band for band in range(parameters.BANDS) if table.frequency(band, TRIAL_CODE) >= target_ghz * FAST_RATIO]
    return max(fast, default=0)


def lock_points(table, measured, spacing=LOCK_POINT_CODES):
    """(band, code) of the band search's end for each N of 12 to 20 that lies more than spacing codes from every
    measured or already chosen code of its band."""
    chosen = []
    known = {(band, code) for band, code in measured}
    for n in DIVIDERS:
        target = n * REFERENCE_GHZ
        band = search_band(table, target)
        code = min(first_fast_code(table, band, target), parameters.TOP_CODE - 1)
        if all(abs(code - other) > spacing for known_band, other in known if known_band == band):
            chosen.append((band, code))
            known.add((band, code))
    return chosen


def drift_points(extremes):
    """Each extreme's band, code and the code of its slope run."""
    points = {}
    for end, (band, code, _) in extremes.items():
        other = code + SLOPE_CODES if code + SLOPE_CODES <= parameters.TOP_CODE else code - SLOPE_CODES
        points[end] = (band, code, other)
    return points


def drift_keys(points, temperature):
    """Ring runs for the drift at each (band, code, other): both codes at the temperature, the code moved."""
    keys = set()
    for band, code, other in points:
        keys |= {(band, code, temperature), (band, other, temperature)}
        keys |= {(band, code, moved) for moved in moved_temperatures(temperature)}
    return keys


def detector_figures(corner, folder):
    """Detector offset, clock to early and aperture at the 5.0 GHz end, and the select margin, in ps."""
    figures = detector_runs.measure(corner, folder / "detector", log)
    if figures["aperture_bound"]:
        log("detector runs: the aperture is a bound")
    return figures


def checked_detector_figures(figures):
    names = ("detector_offset_ps", "detector_delay_ps", "detector_aperture_ps", "select_margin_ps")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelBenchError("the detector figures lack " + ", ".join(missing))
    for name in names:
        value = figures[name]
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelBenchError(f"{name} is {value!r}")
    return {name: float(figures[name]) for name in names}


def run_name():
    """Commit of the worktree, marked when it holds changes, for the include's header."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ModelBenchError(f"no commit for the include's header: {error}") from error
    if not commit:
        raise ModelBenchError("git gave no commit")
    return commit + (" with local changes" if changes else "")


def run_folder(folder):
    """A run folder as the include names it, from the project's root where it lies inside."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def measure_blocks(corner, folder, pool):
    """The model's block figures at the corner from short runs of each block: tuning rows, DAC currents, the
    bypassed filter's time constant and the wake count, with the search's extreme points."""
    dac_job = pool.submit(model_blocks.dac_law, corner, folder / "dac")
    frequencies = band_end_runs(corner, pool)
    bands = trial_bands(frequencies, corner.temp)
    log("trial code runs in bands " + ", ".join(str(band) for band in bands))
    guesses = {}
    for band in bands:
        ends = {code: frequencies[(band, code, corner.temp)] for code in (0, parameters.TOP_CODE)}
        guesses[(band, TRIAL_CODE, corner.temp)] = 0.9 * code_search.frequency_at(ends, TRIAL_CODE)
    frequencies.update(ring_runs(corner, guesses, guesses, pool))
    currents = dac_job.result()
    units = parameters.dac_units(currents)
    log(f"DAC law: {currents[0] * 1e6:.3f} uA at code 0, {currents[-1] * 1e6:.3f} uA at code 127, "
        f"{units[0]:.2f} units at code 0, smallest step {np.diff(units).min():.3f} and largest "
        f"{np.diff(units).max():.3f} units (schematic)")
    plan = parameters.Tuning(table_rows(frequencies), corner.temp, units, need_drift=False)

    extremes = search_extremes(plan)
    points = drift_points(extremes)
    for end, (band, code, target) in extremes.items():
        log(f"{end} code the search selects: band {band} code {code} at {target:.4f} GHz (from the band ends and "
            f"trial code runs)")
    keys = drift_keys(points.values(), corner.temp)
    measured = {(band, code) for band, code, _ in frequencies} | {(band, code) for band, code, _ in keys}
    keys |= {(band, code, corner.temp) for band, code in lock_points(plan, measured)}
    keys -= set(frequencies)
    guesses = {key: 0.9 * plan.frequency(key[0], key[1]) * 1e9 for key in keys}
    wake_band = search_band(plan, DIVIDERS[-1] * REFERENCE_GHZ)
    wake_code = min(first_fast_code(plan, wake_band, DIVIDERS[-1] * REFERENCE_GHZ), parameters.TOP_CODE - 1)
    bypass_job = pool.submit(model_blocks.bypass, corner, folder / "bypass")
    wake_job = pool.submit(model_blocks.wake, corner, folder / "wake", wake_code, log)
    frequencies.update(ring_runs(corner, keys, guesses, pool))

    # the points near the lock codes can move an extreme; its drift is then run where it moved, once
    plan = parameters.Tuning(table_rows(frequencies), corner.temp, units, need_drift=False)
    moved = {end: point for end, point in drift_points(search_extremes(plan)).items() if point[:2] != points[end][:2]}
    for end, (band, code, _) in moved.items():
        log(f"the {end} code moved from band {points[end][0]} code {points[end][1]} to band {band} code {code} with "
            f"the points near the lock codes")
    keys = drift_keys(moved.values(), corner.temp) - set(frequencies)
    guesses = {key: 0.9 * plan.frequency(key[0], key[1]) * 1e9 for key in keys}
    frequencies.update(ring_runs(corner, keys, guesses, pool))
    points.update(moved)
    bypass_s, nodes = bypass_job.result()
    log(f"bypassed filter from code 60 to 68: vn {nodes['vn'] * 1e9:.3f} ns, vp {nodes['vp'] * 1e9:.3f} ns "
        f"(schematic)")
    wake_cycles, _ = wake_job.result()
    return {"frequencies": frequencies, "currents": currents, "bypass_s": bypass_s, "wake_cycles": wake_cycles,
            "points": points}


def write_table(path, corner_name, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(parameters.COLUMNS)
        for band, code, temperature, frequency in rows:
            writer.writerow([corner_name, band, code, f"{temperature:g}", f"{frequency:.5f}"])


def noise_and_injection(corner, folder):
    """The noise budget's simulations and the injection strength measured on the injected ring, one after the
    other, within the noise budget's two simulators."""
    analysis = noise_budget.analyse(corner, folder / "noise")
    injection = injection_runs.measure(corner, folder / "injection", log)
    return analysis, injection


def relock_point(folder, name, band, highest, include_text):
    """Both relock cases from one extreme: the logic closed around the model with the measured drift."""
    include = folder / name
    include.mkdir(parents=True, exist_ok=True)
    (include / "liemdll_parameters.svh").write_text(include_text)
    binary = lock.build("liemdll_loop_tb", [*lock.logic_sources(), lock.MODEL, LOOP_BENCH], include, {},
                        folder / name / "build")
    text = lock.simulate(binary, timeout=1800, arguments=[f"+relock_band={band}", f"+relock_highest={int(highest)}"])
    (folder / name / "relock.log").write_text(text)
    return relock_counts(name, text)


def relock_counts(name, text):
    """Relock cycles of each case of one relock run, which must have failed no check."""
    failures = logic.figure(text, "failures")
    if failures:
        raise ModelBenchError(f"{failures} failed checks in the {name} relock run: "
                              + "; ".join(re.findall(r"^FAIL .*$", text, re.MULTILINE)[:4]))
    for line in re.findall(r"^relock_\w+: .*$", text, re.MULTILINE):
        log(f"{name} {line}")
    counts = {}
    for case, rows in relock.read_traces(text).items():
        key = f"{name}_{case.removeprefix('relock_')}"
        counts[key], final = relock.relock_cycles(rows)
        log(f"{key}: final code {final:.3f}, relock {counts[key]} cycles")
    return counts


def main():
    started = time.time()
    corner = spice.corner_from_environment()
    folder = corner.workdir
    settings = parameters.corner_settings(corner.name)
    if settings["temperature"] != corner.temp:
        raise ModelBenchError(f"corner {corner.name} runs at {corner.temp} C, its limits at "
                              f"{settings['temperature']} C")
    stages = spice.StageClock(log)
    detector = checked_detector_figures(detector_figures(corner, folder))
    with ThreadPoolExecutor(RING_RUNS_AT_ONCE) as pool:
        blocks = measure_blocks(corner, folder, pool)
    block_minutes = stages.end("block runs")

    # the include of this run
    rows = table_rows(blocks["frequencies"])
    write_table(folder / "tuning.csv", corner.name, rows)
    figures = {**detector, "bypass_ps": blocks["bypass_s"] * 1e12, "wake_cycles": blocks["wake_cycles"]}
    source = (f"model bench at {corner.name}, signoff sim signoff/liemdll.toml model --corner {corner.name} on commit "
              f"{run_name()}, {time.strftime('%Y-%m-%d', time.gmtime())}: tuning, DAC law, bypass and wake from "
              f"schematic runs in {run_folder(folder)}; detector and select figures of earlier runs")
    include_path = folder / "liemdll_parameters.svh"
    table, written = parameters.write_include(rows, corner.name, include_path, figures, blocks["currents"], source)
    text = include_path.read_text()
    units = table.units
    for name in ("wake_cycles", "bypass_ps", *detector):
        log(f"block figure {name} = {written[name]:g}")
    log(f"block figure tuning rows = {len(rows)}, in {folder / 'tuning.csv'}")
    log(f"block runs: {block_minutes:.2f} CPU minutes" + (", over the budget of 15" if block_minutes > 15 else ""))

    # the search's extreme codes and the ring's drift there
    points = blocks["points"]
    for end, (band, code, target) in search_extremes(table).items():
        log(f"{end} code the search selects: band {band} code {code} at {target:.4f} GHz ({corner.temp:g} C, model "
            f"on this run's table)")
        if (band, code) != points[end][:2]:
            log(f"the {end} code moved again, from band {points[end][0]} code {points[end][1]}, whose drift runs "
                f"stand for it")
    frequencies = blocks["frequencies"]
    includes = {}
    for end, (band, code, other) in points.items():
        runs = {(c, t): f for (b, c, t), f in frequencies.items() if b == band}
        drifts = drift_per_degree(units, code, other, runs, corner.temp)
        log(f"{end}: band {band} code {code} drifts " + ", ".join(f"{value:+.5f} codes per degree {side}"
                                                                  for side, value in sorted(drifts.items())))
        note = (f"band {band}: drift at code {code} from free-running ring runs at {corner.temp:g} C and "
                + ", ".join(f"{t:g}" for t in moved_temperatures(corner.temp)) + " C on this corner's netlist")
        includes[end] = with_drift(text, band, drifts, note)

    with ThreadPoolExecutor(2) as pool:
        noise_job = pool.submit(noise_and_injection, corner, folder) if corner.name == "tt" else None
        counts = {}
        for end, (band, code, other) in points.items():
            counts.update(relock_point(folder, end, band, end == "highest", includes[end]))
        if noise_job is None:
            log(f"the random-jitter row judges tt alone, so the noise budget does not run at {corner.name}")
            sigma_ps, source = recorded_jitter(corner.name)
            log(f"bandwidth at the recorded jitter {sigma_ps:.3f} ps of {source}")
            analysis = None
        else:
            analysis, injection = noise_job.result()
            beta = injection["injection_beta"]
            beta_source = (f"1 less the return map slope {injection['return_map_slope']:+.3f} of the injected ring held "
                           f"at band {injection['band']} code {injection['lock_code']:.3f}, schematic")
            # the bandwidth is measured at the jitter, so the first estimate takes the specification's ceiling
            first = noise_budget.shape(analysis, beta=beta, beta_source=beta_source)
            sigma_ps = first["jitter"]["total"] * 1e12
            log(f"jitter at the specification's ceiling on the bandwidth {sigma_ps:.3f} ps")

    stages.end("relock runs" + (" and noise budget" if analysis is not None else ""))
    worst_case, worst_cycles = relock.worst(counts)
    filter_ps = include_value(text, "FilterTime")
    worst = worst_bandwidth(table, sigma_ps, filter_ps)
    step = bandwidth.tracking_step()
    log(f"linearised bandwidth {worst.bandwidth / 1e6:.3f} MHz at N = {worst.n}, band {worst.band} code "
        f"{worst.code}, loop gain {worst.gain:.4f} a cycle at {step:g} code a decision, {sigma_ps:.3f} ps, filter "
        f"{filter_ps:.0f} ps (model, the detector linearised)")
    chosen = sorted(linearised_points(table, sigma_ps, filter_ps), reverse=True)[:MEASURED_POINTS]
    measured, bound, point = measured_bandwidth(corner.name, folder / "transfer", folder, chosen, sigma_ps)
    log(f"measured bandwidth {measured / 1e6:.3f} MHz at N = {point.n}, band {point.band}, highest of N = "
        + ", ".join(str(other.n) for other in chosen) + f", ring period noise {transfer.cycle_jitter(sigma_ps):.4f} "
        f"ps rms (model, jitter transfer with the logic)")
    if bound:
        log("the response stayed above -3 dB to the top of the sweep, so bandwidth_mhz is a lower bound")
    log(f"relock worst at {worst_case}: " + ", ".join(f"{key} {value}" for key, value in sorted(counts.items())))
    if analysis is not None:
        # a bound at the sweep's top says nothing of how far the loop passes the detector's noise
        tracked = noise_budget.LOOP_BANDWIDTH if bound else measured
        tracked_source = ("the specification's ceiling, since the measured bandwidth is a bound" if bound else
                          f"the model's jitter transfer with the logic at N = {point.n}")
        noise_budget.report(noise_budget.shape(analysis, bandwidth=tracked, beta=beta,
                                               bandwidth_source=tracked_source, beta_source=beta_source))
        injection_runs.report(injection)
    print(f"relock_cycles = {worst_cycles}")
    print(f"bandwidth_mhz = {measured / 1e6:.3f}")
    print(f"bandwidth_linearised_mhz = {worst.bandwidth / 1e6:.3f}")
    print(f"block_cpu_minutes = {block_minutes:.2f}")
    print(f"cpu_minutes = {noise_budget.cpu_minutes():.2f}")
    log(f"wall time {(time.time() - started) / 60:.1f} min")


def bandwidth_main(arguments):
    """The measured and linearised bandwidths alone, at one N or at the linearised worst, from the committed include
    and tuning table and a given or recorded jitter."""
    corner = arguments.corner
    include_path = lock.include_dir(corner) / "liemdll_parameters.svh"
    settings = parameters.corner_settings(corner)
    table = parameters.Tuning(parameters.read_tuning(lock.tuning_table(include_path.parent, corner), corner),
                              settings["temperature"], lock.include_units(include_path))
    sigma_ps = arguments.jitter_ps if arguments.jitter_ps is not None else recorded_jitter(corner)[0]
    filter_ps = include_value(include_path.read_text(), "FilterTime")
    points = sorted(linearised_points(table, sigma_ps, filter_ps), reverse=True)
    chosen = [point for point in points if point.n == arguments.n] if arguments.n else points[:MEASURED_POINTS]
    if not chosen:
        raise ModelBenchError(f"no N = {arguments.n} in 12 to 20")
    folder = Path(arguments.folder or ROOT / "build" / "transfer" / corner)
    measured, bound, point = measured_bandwidth(corner, folder, include_path.parent, chosen, sigma_ps)
    log(f"highest at N = {point.n}, band {point.band}, lock code {point.lock_code:.3f}, framed-edge jitter "
        f"{sigma_ps:.3f} ps at N = {transfer.BUDGET_DIVIDER}, gain index {bandwidth.tracking_gain()}"
        + (", the sweep's top is a lower bound" if bound else ""))
    print(f"bandwidth_mhz = {measured / 1e6:.3f}")
    print(f"bandwidth_linearised_mhz = {points[0].bandwidth / 1e6:.3f}")


def relock_main(arguments):
    """The relock cases from both extreme codes with the committed include's drift, which stands in for the ring
    runs' drift."""
    corner = arguments.relock_corner
    include_path = lock.include_dir(corner) / "liemdll_parameters.svh"
    settings = parameters.corner_settings(corner)
    table = parameters.Tuning(parameters.read_tuning(lock.tuning_table(include_path.parent, corner), corner),
                              settings["temperature"], lock.include_units(include_path))
    folder = Path(arguments.folder or ROOT / "build" / "relock" / corner)
    counts = {}
    for end, (band, code, target) in search_extremes(table).items():
        log(f"{end} code the search selects: band {band} code {code} at {target:.4f} GHz (model)")
        counts.update(relock_point(folder, end, band, end == "highest", include_path.read_text()))
    worst_case, worst_cycles = relock.worst(counts)
    log(f"relock worst at {worst_case} with the committed drift, gain index {bandwidth.tracking_gain()}")
    print(f"relock_cycles = {worst_cycles}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="the model rows at the corner that signoff gives")
    parser.add_argument("--bandwidth-only", metavar="CORNER", dest="corner",
                        help="only the tracking bandwidth, from the committed figures, outside signoff")
    parser.add_argument("--relock-only", metavar="CORNER", dest="relock_corner",
                        help="only the relock cases, with the committed include's drift, outside signoff")
    parser.add_argument("--n", type=int, help="with --bandwidth-only, N instead of the three linearised worst")
    parser.add_argument("--jitter-ps", type=float, help="with --bandwidth-only, the noise budget's jitter")
    parser.add_argument("--folder", help="with --bandwidth-only, the run folder")
    options = parser.parse_args()
    try:
        if options.corner:
            bandwidth_main(options)
        elif options.relock_corner:
            relock_main(options)
        else:
            main()
    except (ModelBenchError, relock.RelockError, bandwidth.BandwidthError, transfer.TransferError, lock.BenchError,
            logic.LogicError, parameters.ParameterError, spice.SimulationError, measure.MeasurementError,
            ValueError) as error:
        log(f"model bench: {error}")
        sys.exit(1)
