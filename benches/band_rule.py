import argparse
import csv
import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import tuning
from sim import code_search, measure, spice

TRIAL_CODES = (96, 88, 80, 72, 64)
TARGETS = (5.0e9, 3.0e9)
# the band search's fast count, 2050 of a 2048-cycle window
FAST_RATIO = 2050 / 2048
COLUMNS = ("target_ghz", "trial_code", "band", "trial_ghz", "lock_code", "code_gain_pct", "codes_above",
           "first_fast_code", "calibrated_above_pct")


def log(message):
    print(message, file=sys.stderr, flush=True)


def read_points(path, temperature):
    """Frequencies in Hz of a tuning table's rows at the corner temperature, keyed by (band, code)."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing tuning table {path}")
    points = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "code", "temperature_c", "frequency_ghz"} <= set(reader.fieldnames):
            raise measure.MeasurementError(f"{path} is not a tuning table")
        for line in reader:
            try:
                band, code = int(line["band"]), int(line["code"])
                row_temperature, frequency = float(line["temperature_c"]), float(line["frequency_ghz"]) * 1e9
            except (TypeError, ValueError) as error:
                raise measure.MeasurementError(f"garbled row {line} in {path}") from error
            if row_temperature == temperature:
                points[(band, code)] = frequency
    for band in range(8):
        if (band, 0) not in points or (band, code_search.TOP_CODE) not in points:
            raise measure.MeasurementError(f"band {band} lacks its ends at {temperature:g} C in {path}")
    return points


class Ring:
    """Measured frequencies by band and code, each point run once however many threads ask for it."""

    def __init__(self, points, run):
        self.points = dict(points)
        self.run = run
        self.locks = {}
        self.guard = threading.Lock()

    def band_points(self, band):
        with self.guard:
            return {code: value for (b, code), value in self.points.items() if b == band}

    def estimate(self, band, code):
        return code_search.frequency_at(self.band_points(band), code)

    def frequency(self, band, code):
        with self.guard:
            lock = self.locks.setdefault((band, code), threading.Lock())
        with lock:
            if (band, code) not in self.points:
                value = self.run(band, code, self.estimate(band, code))
                if not (math.isfinite(value) and value > 0):
                    raise measure.MeasurementError(f"band {band} code {code} has no finite positive frequency")
                with self.guard:
                    self.points[(band, code)] = value
            return self.points[(band, code)]


def trial_row(ring, target, trial_code):
    """The band search's choice for target at trial_code and the lock point it leads to.

    The band is the slowest whose ring counts fast at trial_code, band 0 when none does. The lock code is the
    fractional code at target, the gain that of the neighbouring codes around it, and the first fast code where
    the calibration ends, with its frequency's distance above target."""
    above = [band for band in range(8) if ring.estimate(band, trial_code) > target * FAST_RATIO]
    band, trials = code_search.lock_band(ring.frequency, max(above, default=0), target * FAST_RATIO, trial_code)
    row = {"target_ghz": target / 1e9, "trial_code": trial_code, "band": band, "trial_ghz": trials[band] / 1e9}
    points = ring.band_points(band)
    if not min(points.values()) <= target < max(points.values()):
        raise measure.MeasurementError(f"band {band} does not reach {target / 1e9:g} GHz")
    low, _ = code_search.lock_bracket(lambda code: ring.frequency(band, code), points, target)
    neighbours = {code: ring.frequency(band, code) for code in (low, low + 1)}
    lock_code = code_search.code_at(neighbours, target)
    fast = low + 1
    while ring.frequency(band, fast) < target * FAST_RATIO:
        if fast == code_search.TOP_CODE:
            raise measure.MeasurementError(f"band {band} never counts fast for {target / 1e9:g} GHz")
        fast += 1
    row.update(lock_code=lock_code, code_gain_pct=code_search.code_gain_pct(neighbours, lock_code),
               codes_above=code_search.TOP_CODE - lock_code, first_fast_code=fast,
               calibrated_above_pct=100 * (ring.frequency(band, fast) / target - 1))
    return row


def study(ring, trial_codes=TRIAL_CODES, targets=TARGETS, workers=2):
    """Rows of trial_row for every target and trial code, one thread a target."""
    def chain(target):
        return [trial_row(ring, target, trial_code) for trial_code in trial_codes]

    with ThreadPoolExecutor(workers) as pool:
        chains = list(pool.map(chain, targets))
    return [row for rows in chains for row in rows]


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})


def main():
    parser = argparse.ArgumentParser(description="band and lock point at each trial code, free-running ring runs")
    parser.add_argument("table", help="tuning.csv of a tuning bench run at the same corner")
    parser.add_argument("output", help="CSV of the rows")
    arguments = parser.parse_args()
    corner = spice.corner_from_environment()

    def run(band, code, estimate):
        value = tuning.run_point(corner, band, code, tuning.GUESS_SHARE * estimate)["frequency"]
        log(f"band {band} code {code}: {value / 1e9:.5f} GHz")
        return value

    ring = Ring(read_points(arguments.table, corner.temp), run)
    rows = study(ring)
    write_rows(arguments.output, rows)
    for row in rows:
        print(f"{row['target_ghz']:.1f} GHz, trial {row['trial_code']}: band {row['band']} "
              f"({row['trial_ghz']:.4f} GHz there), lock code {row['lock_code']:.3f}, "
              f"{row['code_gain_pct']:.4f} % a code, {row['codes_above']:.3f} above, first fast code "
              f"{row['first_fast_code']} at +{row['calibrated_above_pct']:.4f} %")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        log(f"band rule failed: {error}")
        sys.exit(1)
