import csv
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import code_search, measure, ring, spice
from sim.code_search import inside_point, refined_code

BANDS = range(8)
# just inside 3.0 and 5.0 GHz, so that an interpolation error still leaves the points in the range
INSIDE_TARGETS = (3.1e9, 4.0e9, 4.9e9)
DRIFT_TARGETS = (3.1e9, 4.9e9)
DRIFT_STEP = 20.0
DUTY_RANGE = (3.0e9, 5.0e9)
FIRST_GUESS = {0: 4.5e9, 1: 4.0e9}
# lower bound of the rise from code 0 to code 127 (1.37 at ss, 1.58 at tt, 1.75 at ff), so that a run is not
# longer than it need be
TOP_SPEED_UP = 1.3
# share of an estimated frequency taken as a run's guess, so that an estimate a little high still leaves enough
# cycles
GUESS_SHARE = 0.9
# the plan's band rule: the slowest band whose ring at the trial code runs above the lock frequency
TRIAL_CODE = ring.BAND_TRIAL_CODE
LOCK_HZ = 5.0e9

# pin slope and period shift at the points near 3 and 5 GHz, with the reference into refbuf toggling at the
# reference rate or held, and sel low; the run ends 0.75 ns, two ring cycles at 3 GHz, after the falling
# reference edge
REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 20e-12
REFERENCE_TAIL = 0.75e-9
SHIFT_STEP = 1e-12


def log(message):
    print(message, file=sys.stderr, flush=True)


def overlap_pct(ranges):
    """Least overlap of adjacent bands as a percentage of the wider of the two band spans.

    ranges[k] is (lowest, highest) frequency of band k, band 0 the fastest. The overlap of bands k and k+1
    is the highest frequency of band k+1 less the lowest of band k, negative for a gap."""
    if len(ranges) < 2:
        raise ValueError("need at least two bands")
    least = None
    for (low_fast, high_fast), (low_slow, high_slow) in zip(ranges[:-1], ranges[1:]):
        if high_fast <= low_fast or high_slow <= low_slow:
            raise ValueError("a band has no span")
        span = max(high_fast - low_fast, high_slow - low_slow)
        share = 100.0 * (high_slow - low_fast) / span
        least = share if least is None else min(least, share)
    return least


def local_step(codes, frequencies, code):
    """Frequency change for one code at code, from a parabola through three (code, frequency) points."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size != 3 or frequencies.size != 3 or len(set(codes)) != 3:
        raise ValueError("need three distinct codes")
    slope = np.polyval(np.polyder(np.polyfit(codes, frequencies, 2)), code)
    if slope <= 0:
        raise ValueError("frequency does not rise with code")
    return float(slope)


def drift_codes(reference, moved, step):
    """Frequency moved by a temperature step, in DAC codes."""
    if step <= 0:
        raise ValueError("DAC step must be positive")
    return abs(moved - reference) / step


def period_shift(toggled, held, reference_edges):
    """Largest change of one ring period that the toggling reference makes.

    toggled and held are the rising edges of the same ring from the same start, with the reference toggling and
    held. Each period's distance from its run's mean is compared between the runs, cycle by cycle, so that the
    start-up of the ring cancels; every cycle counts, those with a reference edge inside too."""
    toggled = np.asarray(toggled, dtype=float)
    held = np.asarray(held, dtype=float)
    if toggled.ndim != 1 or held.ndim != 1 or min(toggled.size, held.size) < 4:
        raise measure.MeasurementError("too few ring edges")
    if np.any(np.diff(toggled) <= 0) or np.any(np.diff(held) <= 0):
        raise measure.MeasurementError("ring edges must rise strictly")
    count = min(toggled.size, held.size)
    toggled, held = toggled[:count], held[:count]
    periods = np.diff(held)
    if np.any(np.abs(toggled - held) > 0.25 * periods.min()):
        raise measure.MeasurementError("the two runs slipped by more than a quarter period")
    edges = np.asarray(reference_edges, dtype=float)
    if not np.any((edges > toggled[0]) & (edges < toggled[-1])):
        raise measure.MeasurementError("no reference edge inside the counted cycles")
    shift = np.diff(toggled) - np.diff(held)
    return float(np.max(np.abs(shift - shift.mean())))


def worst_slope(slopes):
    """Least of several arrays of edge slopes."""
    slopes = [np.asarray(group, dtype=float) for group in slopes]
    if not slopes or any(group.size == 0 for group in slopes):
        raise measure.MeasurementError("a pin has no rising edge")
    return float(min(group.min() for group in slopes))


def run_point(corner, band, code, guess, temperature=None):
    try:
        return ring.free_running(corner, band, code, temperature=temperature, guess=guess)
    except measure.MeasurementError:
        # a guess above the true frequency leaves too few cycles; rerun at the rate the short run showed
        name = f"ring_b{band}_c{code}" + ("" if temperature is None else f"_t{temperature:g}")
        waves = spice.read_wrdata(corner.workdir / name / "ring.txt")
        rises = measure.crossings(waves["time"], waves["v(n2)"], corner.vdd / 2, "rise")
        seen = (rises.size - 1) / (rises[-1] - rises[0]) if rises.size >= 3 else guess / 2
        return ring.free_running(corner, band, code, temperature=temperature, guess=0.9 * min(seen, guess))


def estimate(ranges, band, code):
    """Frequency at a code of a band from its two ends, on the power law of the DAC current."""
    low, high = ranges[band]
    return code_search.frequency_at({0: low, code_search.TOP_CODE: high}, code)


def slowest_codes(corner, pool):
    results = {}
    guesses = dict(FIRST_GUESS)

    def chain(first):
        for band in range(first, 8, 2):
            guess = guesses[band] if band in guesses else results[(band - 2, 0)]["frequency"] / 1.6
            results[(band, 0)] = run_point(corner, band, 0, guess)
            log(f"band {band} code 0: {results[(band, 0)]['frequency'] / 1e9:.3f} GHz")

    list(pool.map(chain, (0, 1)))
    return results


def lock_plan(corner, ranges, measured):
    """Band by the plan's rule, the code at which it reaches LOCK_HZ and the code gain there, from the runs
    already made and a few more at the trial code and around the lock code."""
    frequencies = {key: value["frequency"] for key, value in measured.items() if len(key) == 2}
    estimates = [code_search.frequency_at({0: low, 127: high}, TRIAL_CODE) for low, high in ranges]
    faster = [band for band, estimate in enumerate(estimates) if estimate > LOCK_HZ]
    added = []

    def frequency(band, code):
        if (band, code) not in frequencies:
            low, high = ranges[band]
            guess = code_search.frequency_at({0: low, 127: high}, code)
            frequencies[(band, code)] = run_point(corner, band, code, 0.9 * guess)["frequency"]
            added.append((band, code))
            log(f"band {band} code {code}: {frequencies[(band, code)] / 1e9:.4f} GHz (lock plan)")
        return frequencies[(band, code)]

    band, trials = code_search.lock_band(frequency, max(faster, default=0), LOCK_HZ, TRIAL_CODE)
    if trials[band] <= LOCK_HZ:
        log(f"no band runs above {LOCK_HZ / 1e9:g} GHz at code {TRIAL_CODE}; band 0 is searched")
    points = {code: value for (b, code), value in frequencies.items() if b == band}
    low_code, points = code_search.lock_bracket(lambda code: frequency(band, code), points, LOCK_HZ)
    neighbours = {code: points[code] for code in (low_code, low_code + 1)}
    lock_code = code_search.code_at(neighbours, LOCK_HZ)
    gain = code_search.code_gain_pct(neighbours, lock_code)
    log(f"lock plan: band {band}, codes {low_code} and {low_code + 1} at "
        f"{neighbours[low_code] / 1e9:.4f} and {neighbours[low_code + 1] / 1e9:.4f} GHz, "
        f"{len(added)} runs added")
    return {"band": band, "code": lock_code, "gain_pct": gain}


def reference_run(corner, band, code, guess, reference):
    """The ring with its reference toggling or held, both through refbuf: ring edges, pin slopes, ref_g edges."""
    folder = corner.workdir / f"{'toggled' if reference else 'held'}_b{band}_c{code}"
    stop = 0.75 * REFERENCE_PERIOD + REFERENCE_EDGE + REFERENCE_TAIL
    clock = (REFERENCE_PERIOD, REFERENCE_EDGE) if reference else None
    spice.run(ring.deck(corner, band, code, stop=stop, step=SHIFT_STEP, reference=clock), "ring", folder)
    waves = spice.read_wrdata(folder / "ring.txt")
    t = waves["time"]
    start = ring.SETTLE_CYCLES / guess
    rises = measure.crossings(t, waves["v(n2)"], corner.vdd / 2, "rise")
    result = {"rises": rises[rises > start], "fb": ring.rising_slopes(t, waves["v(fb)"], corner.vdd, start)}
    if reference:
        middle = corner.vdd / 2
        result["ref_g"] = ring.rising_slopes(t, waves["v(ref_g)"], corner.vdd, start)
        result["edges"] = np.sort(np.concatenate([measure.crossings(t, waves["v(ref_g)"], middle, "rise"),
                                                  measure.crossings(t, waves["v(ref_g)"], middle, "fall")]))
    return result


def main():
    corner = spice.corner_from_environment()
    stages = spice.StageClock(log)
    with ThreadPoolExecutor(2) as pool:
        results = slowest_codes(corner, pool)
        jobs = {(band, 127): pool.submit(run_point, corner, band, 127, results[(band, 0)]["frequency"] * TOP_SPEED_UP)
                for band in BANDS}
        for key, job in jobs.items():
            results[key] = job.result()
            log(f"band {key[0]} code 127: {results[key]['frequency'] / 1e9:.3f} GHz")
        ranges = [(results[(band, 0)]["frequency"], results[(band, 127)]["frequency"]) for band in BANDS]
        for band, (low, high) in enumerate(ranges):
            if not low < high:
                raise measure.MeasurementError(f"band {band} does not rise with code")
        stages.end("band ends")

        # points inside bands near 3, 4 and 5 GHz, for the duty and as the operating band ends
        inside = {target: inside_point(ranges, target) for target in INSIDE_TARGETS}
        jobs = {point: pool.submit(run_point, corner, *point, GUESS_SHARE * estimate(ranges, *point))
                for point in set(inside.values())}
        for key, job in jobs.items():
            results[key] = job.result()
            log(f"band {key[0]} code {key[1]}: {results[key]['frequency'] / 1e9:.3f} GHz")
        # one secant step toward the targets near 3 and 5 GHz; the point near 4 GHz serves only the duty
        refined = dict(inside)
        for target in DRIFT_TARGETS:
            band, code = inside[target]
            points = [(point, results[(band, point)]["frequency"]) for point in (0, code, 127)]
            refined[target] = (band, refined_code(points, target))
        jobs = {point: pool.submit(run_point, corner, *point, GUESS_SHARE * estimate(ranges, *point))
                for point in set(refined.values()) if point not in results}
        for key, job in jobs.items():
            results[key] = job.result()
            log(f"band {key[0]} code {key[1]}: {results[key]['frequency'] / 1e9:.3f} GHz")
        inside = refined
        stages.end("points near 3, 4 and 5 GHz")
        frequency = {key: value["frequency"] for key, value in results.items()}
        # the lock plan's runs follow one another in one worker and stay out of the table and the figures above
        plan = pool.submit(lock_plan, corner, ranges, dict(results))

        in_range = [value for value in results.values() if DUTY_RANGE[0] <= value["frequency"] <= DUTY_RANGE[1]]
        if not in_range:
            raise measure.MeasurementError("no point lies between 3.0 and 5.0 GHz")
        covered = sorted(value["frequency"] for value in in_range)
        log(f"duty points from {covered[0] / 1e9:.2f} to {covered[-1] / 1e9:.2f} GHz")

        # drift at the points near 3 and 5 GHz, 20 C inward at ss and ff and both ways at tt
        if corner.name == "tt":
            temperatures = (corner.temp - DRIFT_STEP, corner.temp + DRIFT_STEP)
        elif corner.temp > 25:
            temperatures = (corner.temp - DRIFT_STEP,)
        else:
            temperatures = (corner.temp + DRIFT_STEP,)
        drift_jobs = {(inside[target], temperature): pool.submit(run_point, corner, *inside[target],
                                                                 GUESS_SHARE * frequency[inside[target]], temperature)
                      for target in DRIFT_TARGETS for temperature in temperatures}
        # both operating band ends, reference toggling and held
        ends = sorted({inside[target] for target in DRIFT_TARGETS})
        runs = {(point, toggling): pool.submit(reference_run, corner, *point, frequency[point], toggling)
                for point in ends for toggling in (True, False)}
        drifts = []
        for ((band, code), temperature), job in drift_jobs.items():
            moved = job.result()
            results[(band, code, temperature)] = moved
            codes = (0, code, 127)
            step = local_step(codes, [frequency[(band, point)] for point in codes], code)
            drifts.append(drift_codes(frequency[(band, code)], moved["frequency"], step))
            log(f"band {band} code {code} at {temperature:g} C: {moved['frequency'] / 1e9:.4f} GHz, "
                f"step {step / 1e6:.2f} MHz, {drifts[-1]:.2f} codes")
        runs = {key: job.result() for key, job in runs.items()}
        plan = plan.result()
        stages.end("drift, period shift, pin slope and lock plan")

    shifts, slopes = [], []
    for point in ends:
        toggled, held = runs[(point, True)], runs[(point, False)]
        shifts.append(period_shift(toggled["rises"], held["rises"], toggled["edges"]))
        slopes += [toggled["fb"], held["fb"], toggled["ref_g"]]
        log(f"band {point[0]} code {point[1]}: period shift {shifts[-1] * 1e12:.3f} ps, slope fb "
            f"{min(toggled['fb'].min(), held['fb'].min()) / 1e9:.1f} ref_g {toggled['ref_g'].min() / 1e9:.1f} mV/ps")

    with open(corner.workdir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "code", "temperature_c", "frequency_ghz", "duty_pct",
                         "duty_min_pct", "duty_max_pct", "vn_v", "vp_v", "core_current_ua", "outbuf_current_ua"])
        for key in sorted(results, key=lambda key: (key[0], key[1], key[2] if len(key) > 2 else corner.temp)):
            value = results[key]
            temperature = key[2] if len(key) > 2 else corner.temp
            writer.writerow([corner.name, key[0], key[1], f"{temperature:g}", f"{value['frequency'] / 1e9:.5f}",
                             f"{100 * value['duty']:.2f}", f"{100 * value['duty_min']:.2f}",
                             f"{100 * value['duty_max']:.2f}", f"{value['vn']:.4f}", f"{value['vp']:.4f}",
                             f"{value['core_current'] * 1e6:.2f}", f"{value['outbuf_current'] * 1e6:.2f}"])

    print(f"fmin_ghz = {min(frequency.values()) / 1e9:.4f}")
    print(f"fmax_ghz = {max(frequency.values()) / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(ranges):.2f}")
    print(f"duty_min_pct = {100 * min(value['duty_min'] for value in in_range):.2f}")
    print(f"duty_max_pct = {100 * max(value['duty_max'] for value in in_range):.2f}")
    print(f"drift_codes = {max(drifts):.2f}")
    print(f"period_shift_ps = {max(shifts) * 1e12:.3f}")
    print(f"pin_slope_mv_per_ps = {worst_slope(slopes) / 1e9:.2f}")
    print(f"lock_band = {plan['band']}")
    print(f"lock_code = {plan['code']:.3f}")
    print(f"code_gain_pct = {plan['gain_pct']:.4f}")
    print(f"codes_above = {code_search.TOP_CODE - plan['code']:.3f}")
    print(f"cpu_minutes = {stages.total():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        log(f"tuning failed: {error}")
        sys.exit(1)
