import numpy as np

from sim import measure


def crossing_delays(reference, kicked, period):
    """Delay of every crossing of the kicked run behind the same crossing of the reference run.

    reference and kicked are lists of crossing-time arrays, one for each node and edge direction, in the same
    order. Returns the reference times and the delays, sorted by time."""
    if len(reference) != len(kicked) or not reference:
        raise measure.MeasurementError("the two runs must give the same crossing lists")
    times, delays = [], []
    for ours, theirs in zip(reference, kicked):
        ours, theirs = np.asarray(ours, dtype=float), np.asarray(theirs, dtype=float)
        count = min(ours.size, theirs.size)
        if count < 2 or abs(ours.size - theirs.size) > 1:
            raise measure.MeasurementError("the kicked run lost or gained a crossing")
        delay = theirs[:count] - ours[:count]
        if np.any(np.abs(delay) > period / 4):
            raise measure.MeasurementError("a crossing moved by more than a quarter period")
        times.append(ours[:count])
        delays.append(delay)
    times, delays = np.concatenate(times), np.concatenate(delays)
    order = np.argsort(times)
    return times[order], delays[order]


def kick_shifts(times, delays, kick_times, period, settle=1.0, guard=0.125, tail=None):
    """Lasting delay that each kick leaves on the ring's crossings.

    The level after kick k is the mean delay of the crossings from settle periods after it to guard periods before
    the next kick; the level before the first kick is read over the period before it. Returns the step of each
    kick and the largest rms scatter of the delays inside a window, a measure of how flat the steps are."""
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= (settle + guard) * period):
        raise measure.MeasurementError("kicks must be spaced by more than the settling window")
    last = kick_times[-1] + (settle + (tail if tail is not None else 1.0)) * period
    windows = [(kick_times[0] - period, kick_times[0] - guard * period)]
    windows += [(start + settle * period, stop - guard * period)
                for start, stop in zip(kick_times, np.append(kick_times[1:], last + guard * period))]
    levels, scatter = [], []
    for start, stop in windows:
        inside = (times >= start) & (times < stop)
        if inside.sum() < 2:
            raise measure.MeasurementError(f"fewer than two crossings between {start:g} and {stop:g} s")
        levels.append(delays[inside].mean())
        scatter.append(delays[inside].std())
    return np.diff(levels), float(max(scatter))


def charge_ratio(smaller, larger):
    """Least-squares ratio of two sets of shifts per unit charge; 1 when the phase shift follows the charge."""
    smaller, larger = np.asarray(smaller, dtype=float), np.asarray(larger, dtype=float)
    if smaller.shape != larger.shape or not np.any(larger):
        raise measure.MeasurementError("the two kick runs must give shifts at the same phases")
    return float(np.sum(smaller * larger) / np.sum(larger ** 2))


def kick_phases(rises, kick_times):
    """Phase of each kick in its cycle, 0 to 1, counted from the last rising crossing of the phase node."""
    rises = np.asarray(rises, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    index = np.searchsorted(rises, kick_times, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise measure.MeasurementError("a kick lies outside the measured cycles")
    return (kick_times - rises[index]) / (rises[index + 1] - rises[index])


def gamma(shifts, charge, frequency, q_max):
    """Impulse sensitivity function: phase advance for a charge of q_max, from the edge delay that charge left.

    A delay is a phase lag, so a positive charge that makes the crossings late gives a negative Gamma."""
    return -2 * np.pi * frequency * q_max * np.asarray(shifts, dtype=float) / charge


def cycle_mean(values):
    """Mean over a period sampled at equally spaced phases."""
    return float(np.mean(values))


def gamma_rms(values):
    return float(np.sqrt(np.mean(np.asarray(values, dtype=float) ** 2)))


def white_rate(sensitivity, thermal):
    """Timing-variance coefficient of white noise, mean of h^2 S over the cycle, in s: the free-running timing
    deviation then has the one-sided spectrum coefficient / (2 pi f)^2. sensitivity is the edge delay per unit
    charge (s/C) and thermal the one-sided current noise density (A^2/Hz) at the same equally spaced phases."""
    return float(np.mean(np.asarray(sensitivity) ** 2 * np.asarray(thermal)))


def flicker_rate(sensitivity, flicker):
    """Timing coefficient of one device's flicker noise at the frequency where flicker is given: the slow noise
    of one device is one process, modulated over the cycle, so its effective sensitivity is the cycle mean of
    h sqrt(S), squared."""
    return float(np.mean(np.asarray(sensitivity) * np.sqrt(np.asarray(flicker))) ** 2)


def free_running(frequency, white, flicker, flicker_at, exponent, ring_frequency):
    """One-sided spectrum of the free-running ring's timing deviation, in s^2/Hz, as a sequence at the ring rate.

    white and flicker are the coefficients above; flicker is given at flicker_at and falls as f^-exponent. The
    (2 pi f)^2 of the integration becomes (2 sin(pi f T) / T)^2 for a sequence sampled once a ring period T."""
    frequency = np.asarray(frequency, dtype=float)
    period = 1 / ring_frequency
    folded = np.abs((frequency + ring_frequency / 2) % ring_frequency - ring_frequency / 2)
    integration = (2 * np.sin(np.pi * folded * period) / period) ** 2
    return (white + flicker * (flicker_at / folded) ** exponent) / integration


def hold_transfer(frequency, n, ring_frequency):
    """P_N(f) / N, the transfer of a value held for N ring periods."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.exp(-2j * np.pi * frequency / ring_frequency)
    return np.sum([phase ** j for j in range(n)], axis=0) / n


def injection_gain(frequency, n, ring_frequency, beta):
    """G(f) = beta / (1 - (1 - beta) z^-1) at the reference rate: the share of the error at an injected edge that
    the injection takes out, remembered over the following injections."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) * n / ring_frequency)
    return beta / (1 - (1 - beta) * z_inverse)


def aliased(spectrum, frequency, n, ring_frequency):
    """A ring-rate spectrum seen at every N-th sample: the sum of its N images a reference frequency apart."""
    frequency = np.asarray(frequency, dtype=float)
    reference = ring_frequency / n
    return np.sum([spectrum(frequency - m * reference) for m in range(n)], axis=0)


def injected_ring(frequency, spectrum, n, ring_frequency, beta=1.0):
    """Output timing spectrum of a ring whose free-running timing spectrum is spectrum(f), when every N-th edge is
    pulled to the reference by the share beta.

    With y[n] = x[n] + u[k] over the k-th reference period and u[k] = G (r[k] - x[kN]), the time-averaged spectrum
    is S_x (1 - 2 Re(G P_N / N)) + |G P_N / N|^2 sum of the N images of S_x; the reference term is injected()."""
    held = hold_transfer(frequency, n, ring_frequency)
    gain = injection_gain(frequency, n, ring_frequency, beta)
    own = spectrum(frequency)
    return (own * (1 - 2 * np.real(gain * held))
            + np.abs(gain * held) ** 2 * aliased(spectrum, frequency, n, ring_frequency))


def injected_edge(frequency, spectrum, n, ring_frequency, beta=1.0):
    """Output timing spectrum from noise on the injected edge, spectrum(f) being that of the sequence of
    injected-edge errors at the reference rate (periodic in the reference frequency)."""
    held = hold_transfer(frequency, n, ring_frequency)
    gain = injection_gain(frequency, n, ring_frequency, beta)
    return np.abs(gain * held) ** 2 * spectrum(frequency)


def tracked(frequency, spectrum, n, ring_frequency, bandwidth):
    """Output timing spectrum from detector noise, which the frequency loop follows within its bandwidth: the loop
    moves the ring period so that the N-th edge follows the noise, and the edges between move in proportion,
    a ramp q[j] = j / N over each reference period."""
    frequency = np.asarray(frequency, dtype=float)
    phase = np.exp(-2j * np.pi * frequency / ring_frequency)
    ramp = np.sum([(j / n) * phase ** j for j in range(n)], axis=0) / n
    loop = 1 / (1 + (frequency / bandwidth) ** 2)
    return np.abs(ramp) ** 2 * loop * spectrum(frequency)


def dbc_per_hz(timing, ring_frequency):
    """L(f) = S_phi / 2 from a one-sided timing spectrum in s^2/Hz."""
    return 10 * np.log10((2 * np.pi * ring_frequency) ** 2 * np.asarray(timing, dtype=float) / 2)


def rms_jitter(frequency, timing, low, high):
    """Root of the one-sided timing spectrum integrated from low to high, in s; the grid must span the band."""
    frequency = np.asarray(frequency, dtype=float)
    timing = np.asarray(timing, dtype=float)
    if frequency.ndim != 1 or frequency.shape != timing.shape or np.any(np.diff(frequency) <= 0):
        raise measure.MeasurementError("the spectrum needs a rising frequency grid of its own length")
    if frequency[0] > low or frequency[-1] < high:
        raise measure.MeasurementError("the spectrum does not span the band")
    if not np.all(np.isfinite(timing)) or np.any(timing < 0):
        raise measure.MeasurementError("the spectrum holds a negative or non-finite value")
    grid = np.geomspace(low, high, 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(timing, 1e-300))))
    return float(np.sqrt(np.trapezoid(values, grid)))
