import math
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GAIN_FILES = (ROOT / "rtl" / "liemdll_integrator.sv", ROOT / "rtl" / "liemdll_lock_detect.sv")


class BandwidthError(ValueError):
    pass


def tracking_gain(paths=GAIN_FILES):
    """The logic's tracking gain index, which the integrator and the lock detection must both hold."""
    found = set()
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BandwidthError(f"missing {path}")
        hits = re.findall(r"localparam logic \[3:0\]\s+TrackingGain = 4'd(\d+);", path.read_text())
        if len(hits) != 1:
            raise BandwidthError(f"{path.name} holds {len(hits)} TrackingGain lines")
        found.add(int(hits[0]))
    if len(found) != 1:
        raise BandwidthError(f"the logic's files disagree on the tracking gain: {sorted(found)}")
    return found.pop()


def tracking_step(index=None):
    """Codes a decision at a gain index: index 0 is 8 codes, and each index halves it."""
    index = tracking_gain() if index is None else index
    if not 0 <= index <= 11:
        raise BandwidthError(f"gain index {index} is outside the integrator's 8 fraction bits")
    return 2.0 ** (3 - index)


def detector_gain(sigma_ps):
    """Mean decision per ps of edge error of a bang-bang detector with Gaussian timing noise of sigma ps rms."""
    if not (math.isfinite(sigma_ps) and sigma_ps > 0):
        raise BandwidthError(f"the jitter must be positive, not {sigma_ps}")
    return math.sqrt(2 / math.pi) / sigma_ps


def edge_per_code(period_ps, log_slope):
    """Framed-edge error in ps for a code of frequency error: the reference period times d ln f / d code."""
    if not (math.isfinite(log_slope) and log_slope > 0):
        raise BandwidthError(f"the ring's frequency must rise with code, not by {log_slope} a code")
    return period_ps * log_slope


def loop_gain(sigma_ps, period_ps, log_slope, step=None):
    """Code correction per cycle for a code of error, the bang-bang detector linearised around the jitter."""
    step = tracking_step() if step is None else step
    return step * detector_gain(sigma_ps) * edge_per_code(period_ps, log_slope)


def filter_terms(filter_ps, period_ps):
    """Pole of the DAC filter over one cycle, and the share of a step that the cycle's mean misses."""
    if filter_ps <= 0:
        return 0.0, 0.0
    pole = math.exp(-period_ps / filter_ps)
    return pole, filter_ps * (1 - pole) / period_ps


def stable(gain, filter_ps, period_ps):
    """Every root of z (z - 1) (z - pole) + gain ((1 - share) z + share - pole) inside the unit circle."""
    pole, share = filter_terms(filter_ps, period_ps)
    roots = np.roots([1.0, -(1.0 + pole), pole + gain * (1 - share), gain * (share - pole)])
    return bool(np.all(np.abs(roots) < 1))


def closed_loop(frequency_hz, gain, filter_ps, period_ps):
    """Transfer from the reference's frequency to the ring's, each cycle's mean.

    The code set at an edge reaches the DAC at that edge, the DAC filter (one pole, its input held over the cycle)
    moves the ring through the cycle, the framed edge at the next reference edge carries the cycle's mean, and the
    integrator takes that decision at the edge after: c[k+2] = c[k+1] - gain y[k]."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * period_ps * 1e-12)
    pole, share = filter_terms(filter_ps, period_ps)
    held = (1 - pole) / (z - pole)
    mean = 1 + (held - 1) * share
    open_loop = gain * mean / (z * (z - 1))
    return open_loop / (1 + open_loop)


def bandwidth_hz(gain, filter_ps, period_ps, points=4000):
    """The lowest frequency at which the closed loop falls to -3 dB, refined by bisection."""
    if not (math.isfinite(gain) and gain > 0):
        raise BandwidthError(f"the loop gain must be positive, not {gain}")
    if not (filter_ps >= 0 and period_ps > 0):
        raise BandwidthError("the filter time and the period must be positive")
    if not stable(gain, filter_ps, period_ps):
        raise BandwidthError(f"the linearised loop is unstable at a gain of {gain:.3f} a cycle")
    nyquist = 0.5e12 / period_ps
    grid = np.geomspace(nyquist * 1e-7, nyquist, points)
    level = np.abs(closed_loop(grid, gain, filter_ps, period_ps))
    if not level[0] > 1 / math.sqrt(2):
        raise BandwidthError("the loop does not track at the lowest frequency")
    below = np.nonzero(level < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise BandwidthError("the loop does not fall to -3 dB below half the reference rate")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(middle, gain, filter_ps, period_ps)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)
