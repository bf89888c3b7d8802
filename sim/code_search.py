import math

import numpy as np

from sim.measure import MeasurementError

# the DAC current is BASE_UNITS + code units
BASE_UNITS = 100
TOP_CODE = 127


def inside_point(ranges, target):
    """Band and code expected to run at target: the band that holds it nearest its middle, and the code from
    a frequency that follows a power of the DAC current, the power fitted to the band ends."""
    holding = [band for band, (low, high) in enumerate(ranges) if low <= target <= high]
    if not holding:
        raise ValueError(f"no band reaches {target / 1e9:g} GHz")
    band = min(holding, key=lambda band: abs(np.log(target / np.sqrt(ranges[band][0] * ranges[band][1]))))
    low, high = ranges[band]
    power = np.log(high / low) / np.log((BASE_UNITS + TOP_CODE) / BASE_UNITS)
    code = int(round(BASE_UNITS * ((target / low) ** (1 / power) - 1)))
    return band, min(max(code, 1), 126)


def refined_code(points, target):
    """Code expected to run at target, from a power of the DAC current fitted to the two measured (code,
    frequency) points that bracket it, the nearest two if none does."""
    points = sorted(points)
    if len(points) < 2 or len({code for code, _ in points}) != len(points):
        raise ValueError("need at least two distinct codes")
    pairs = list(zip(points[:-1], points[1:]))
    bracket = next(((a, b) for a, b in pairs if a[1] <= target <= b[1]), None)
    if bracket is None:
        bracket = pairs[0] if target < points[0][1] else pairs[-1]
    (code_a, low), (code_b, high) = bracket
    if not high > low > 0:
        raise ValueError("frequency does not rise with code")
    power = np.log(high / low) / np.log((BASE_UNITS + code_b) / (BASE_UNITS + code_a))
    code = (BASE_UNITS + code_a) * (target / low) ** (1 / power) - BASE_UNITS
    return min(max(int(round(code)), 1), 126)


def _rising(points):
    points = sorted(points.items())
    if len(points) < 2:
        raise MeasurementError("need at least two measured codes")
    for code, frequency in points:
        if not (math.isfinite(code) and math.isfinite(frequency) and frequency > 0):
            raise MeasurementError(f"code {code} has no finite positive frequency")
    if any(b[1] <= a[1] for a, b in zip(points[:-1], points[1:])):
        raise MeasurementError("frequency does not rise with code")
    return points


def _power(a, b):
    (code_a, low), (code_b, high) = a, b
    return math.log(high / low) / math.log((BASE_UNITS + code_b) / (BASE_UNITS + code_a))


def frequency_at(points, code):
    """Frequency at code by the power law of the DAC current between the measured codes on either side of it.

    points maps measured codes to frequencies; a code outside them raises."""
    points = _rising(points)
    for a, b in zip(points[:-1], points[1:]):
        if a[0] <= code <= b[0]:
            return a[1] * ((BASE_UNITS + code) / (BASE_UNITS + a[0])) ** _power(a, b)
    raise MeasurementError(f"code {code} lies outside the measured codes")


def code_at(points, target):
    """Fractional code at which the ring runs at target, by the power law of the DAC current between the two
    neighbouring measured codes that bracket it; a target outside the measured frequencies raises."""
    points = _rising(points)
    for a, b in zip(points[:-1], points[1:]):
        if a[1] <= target <= b[1]:
            return (BASE_UNITS + a[0]) * (target / a[1]) ** (1 / _power(a, b)) - BASE_UNITS
    raise MeasurementError(f"{target / 1e9:g} GHz lies outside the measured frequencies")


def code_gain_pct(points, code):
    """Frequency change of one code at code, in % of the frequency there, from the neighbouring measured codes
    on either side of it."""
    points = _rising(points)
    for a, b in zip(points[:-1], points[1:]):
        if a[0] <= code <= b[0]:
            return 100 * (b[1] - a[1]) / (b[0] - a[0]) / frequency_at(dict(points), code)
    raise MeasurementError(f"code {code} lies outside the measured codes")


def lock_band(frequency, first, target, trial_code, bands=8, runs=4):
    """The slowest band whose ring at trial_code runs above target, band 0 the fastest, or band 0 when none
    does, as the logic's band search falls back; also the measured frequencies at trial_code.

    frequency(band, code) measures a point; the search starts at the estimated band first and steps one band at
    a time, and raises after runs measurements.
    """
    measured = {}

    def above(band):
        if band not in measured:
            if len(measured) == runs:
                raise MeasurementError(f"no band settled after {runs} runs at code {trial_code}")
            measured[band] = frequency(band, trial_code)
        return measured[band] > target

    band = min(max(first, 0), bands - 1)
    while not above(band):
        if band == 0:
            return 0, measured
        band -= 1
    while band + 1 < bands and above(band + 1):
        band += 1
    return band, measured


def _through(a, b, target):
    """Code at target on the power law of the DAC current through two measured (code, frequency) points, also
    outside them."""
    (code_a, low), (code_b, high) = sorted((a, b))
    if not high > low > 0:
        raise MeasurementError(f"frequency does not rise from code {code_a} to code {code_b}")
    return (BASE_UNITS + code_a) * (target / low) ** (1 / _power((code_a, low), (code_b, high))) - BASE_UNITS


def neighbours_around(points, target):
    """The code c for which c and c + 1 are both measured, the ring at c no faster than target and at c + 1
    faster, or None."""
    for code in sorted(points):
        if code + 1 in points and points[code] <= target < points[code + 1]:
            return code
    return None


def lock_bracket(frequency, points, target, runs=4):
    """Neighbouring codes c and c + 1 with the ring at c no faster than target and at c + 1 faster.

    points maps the band's measured codes to frequencies and must bracket target. The first estimate comes from
    the two measured codes that bracket target; each later one from the code just measured and the measured
    code nearest to it, so that the secant is local. A code measured already steps to its neighbour toward
    target. It raises after runs measurements.
    """
    points = dict(points)
    estimate = code_at(points, target)
    count = 0
    while neighbours_around(points, target) is None:
        if count == runs:
            raise MeasurementError(f"no neighbouring codes bracket {target / 1e9:g} GHz after {runs} runs")
        code = min(max(int(round(estimate)), 0), TOP_CODE)
        if code in points:
            code += 1 if points[code] <= target else -1
        if code in points or not 0 <= code <= TOP_CODE:
            raise MeasurementError(f"the search for {target / 1e9:g} GHz returned to code {code}")
        points[code] = frequency(code)
        count += 1
        if not (math.isfinite(points[code]) and points[code] > 0):
            raise MeasurementError(f"code {code} has no finite positive frequency")
        nearest = min((other for other in points if other != code), key=lambda other: abs(other - code))
        estimate = _through((code, points[code]), (nearest, points[nearest]), target)
    return neighbours_around(points, target), points
