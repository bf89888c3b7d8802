import math
import resource
import sys

import numpy as np

from sim import measure, spice

SEARCH_STEPS = 6
SUPPLY_SEARCH_STEPS = 5
LOW_HZ = 3e9
HIGH_HZ = 36e9
SUPPLIES = {"fmax_ghz_600mv": 0.60, "fmax_ghz_700mv": 0.70, "fmax_ghz_800mv": 0.80}

# cycles of the input clock: reset, settling, then each modulus
RESET_CYCLES = 3
RAMP_S = 100e-12
SETTLE_CYCLES = 4
PERIODS = 2
GUARD_CYCLES = 4

SOURCE_OHMS = 200
CONTROL_OHMS = 1000
CONTROL_EDGE_S = 20e-12
LOAD_P, LOAD_S = 3, 0


def log(message):
    print(message, file=sys.stderr, flush=True)


def timeline(frequency):
    """Times of the reset release, the switch of mc from low to high, and the end of the run."""
    period = 1 / frequency
    release = max(RESET_CYCLES + 0.25, round(2 * RAMP_S * frequency) + 0.25) * period
    # room for one more period and the output latency in each window
    switch = release + (SETTLE_CYCLES + 4 * PERIODS + 6) * period
    stop = switch + (GUARD_CYCLES + 5 * PERIODS + 7) * period
    return release, switch, stop


def deck(corner, frequency, supply):
    period = 1 / frequency
    release, switch, stop = timeline(frequency)
    step = min(1e-12, period / 40)
    p_bits = [(LOAD_P >> k) & 1 for k in (2, 1, 0)]
    s_bits = [(LOAD_S >> k) & 1 for k in (1, 0)]
    return f"""prescaler at {frequency / 1e9:.3f} GHz and {supply:.3f} V
{spice.header_lines(corner)}.param supply={supply}

Vvss vss 0 0
* the supply ramps up from an all-zero operating point, which the dynamic gates reach reliably
Vdd vdd vss PWL(0 0 {RAMP_S:.3e} {{supply}})

* clock: a sine squared by a driver buffer, then a source resistance into the real clock buffer; the sine
* has no breakpoints, at which ngspice's time step can collapse
Vclock clock_sine vss SIN({{supply/2}} {{supply/2}} {frequency:.6e} 0 0 -90)
Xdriver vdd vss vss clock_sine clock_driven clkbuf
Rclock clock_driven clock_in {SOURCE_OHMS}
Xclkbuf vdd vss vss clock_in clock clkbuf

* mc low first (divide by 4), then high (divide by 5), after rst falls
Vmc mc_source vss PWL(0 0 {switch:.4e} 0 {switch + CONTROL_EDGE_S:.4e} {{supply}})
Rmc mc_source mc {CONTROL_OHMS}
Vrst rst_source vss PWL(0 {{supply}} {release:.4e} {{supply}} {release + CONTROL_EDGE_S:.4e} 0)
Rrst rst_source rst {CONTROL_OHMS}
Xprescaler vdd vss clock mc rst out prescaler

* the swallow counter as load, counting with P = {LOAD_P}, S = {LOAD_S}
Xswallow vdd vss out {' '.join('vdd' if b else 'vss' for b in p_bits + s_bits)} rst load_mc load_tc load_div swallow

* wire loads
Cclock_driven clock_driven vss {{wire_cap*cap_factor}}
Cclock_in clock_in vss {{wire_cap*cap_factor}}
Cclock clock vss {{wire_cap*cap_factor}}
Cmc mc vss {{wire_cap*cap_factor}}
Crst rst vss {{wire_cap*cap_factor}}
Cout out vss {{wire_cap*cap_factor}}
Cload_mc load_mc vss {{wire_cap*cap_factor}}
Cload_tc load_tc vss {{wire_cap*cap_factor}}
Cload_div load_div vss {{wire_cap*cap_factor}}

.options method=trap abstol=1e-10
.tran {step / 4:.3e} {stop:.4e} 0 {step:.3e}
.control
run
wrdata prescaler.txt v(clock) v(out)
.endc
.end
"""


def read_waves(path):
    """Columns of a wrdata file, without the samples whose time does not rise (ngspice can repeat its last point)."""
    waves = spice.read_wrdata(path)
    t = waves["time"]
    keep = np.concatenate(([True], np.diff(t) != 0))
    if np.count_nonzero(keep) < 3 or np.any(np.diff(t[keep]) <= 0):
        raise measure.MeasurementError(f"time does not rise in {path}")
    return {name: values[keep] for name, values in waves.items()}


def divides(t, out, frequency, supply, release, switch):
    """True when the output divides by 4 before the switch of mc and by 5 after it.

    A period counts when both of its rising edges lie in the window, and its length is taken in input cycles.
    A divide-by-5 output rises alternately through the two merge paths, so single periods differ by the merge
    skew; every two consecutive periods must therefore add up to twice the modulus within a quarter cycle, and
    each period must lie within three quarters of a cycle of the modulus.
    """
    period = 1 / frequency
    level = supply / 2
    rises = measure.crossings(t, out, level, "rise")
    windows = ((4, release + SETTLE_CYCLES * period, switch),
               (5, switch + GUARD_CYCLES * period, t[-1]))
    for modulus, start, stop in windows:
        edges = rises[(rises >= start) & (rises <= stop)]
        if edges.size < PERIODS + 1:
            return False
        cycles = np.diff(edges) * frequency
        pairs = cycles[:-1] + cycles[1:]
        if np.any(np.abs(cycles - modulus) > 0.75) or np.any(np.abs(pairs - 2 * modulus) > 0.25):
            return False
        inside = (t >= edges[0]) & (t <= edges[-1])
        if out[inside].max() < 0.8 * supply or out[inside].min() > 0.2 * supply:
            return False
    return True


def passes(corner, frequency, supply, tag):
    folder = corner.workdir / tag / f"f{frequency / 1e9:.3f}"
    spice.run(deck(corner, frequency, supply), "prescaler", folder)
    waves = read_waves(folder / "prescaler.txt")
    release, switch, _ = timeline(frequency)
    good = divides(waves["time"], waves["v(out)"], frequency, supply, release, switch)
    log(f"{tag}: {frequency / 1e9:.3f} GHz {'divides' if good else 'fails'}")
    return good


def highest_frequency(corner, supply, tag, steps):
    """Highest passing frequency by bisection in log frequency between LOW_HZ and HIGH_HZ.

    When the first step fails, the low end is simulated next, and 0 means that it failed too.
    """
    low, high = math.log(LOW_HZ), math.log(HIGH_HZ)
    for step in range(steps):
        middle = (low + high) / 2
        if passes(corner, math.exp(middle), supply, tag):
            low = middle
        else:
            high = middle
            if step == 0 and not passes(corner, LOW_HZ, supply, tag):
                return 0.0
    return math.exp(low)


def main():
    corner = spice.corner_from_environment()
    results = {"fmax_ghz": highest_frequency(corner, corner.vdd, "corner_supply", SEARCH_STEPS)}
    for name, supply in SUPPLIES.items():
        if abs(supply - corner.vdd) < 1e-6:
            results[name] = results["fmax_ghz"]
        else:
            results[name] = highest_frequency(corner, supply, name, SUPPLY_SEARCH_STEPS)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log(f"prescaler bench at {corner.name}: {cpu:.0f} s of simulator CPU")
    for name, value in results.items():
        print(f"{name} = {value / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"prescaler bench failed: {error}")
        sys.exit(1)
