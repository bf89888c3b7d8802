import math
import sys

import numpy as np

from sim import measure, spice

# the search starts at the row's limit, which is simulated whatever the search finds above it
REQUIRED_HZ = 5e9
LOW_HZ = 3e9
CEILING_HZ = 36e9
CEILING_RAISE = 1.5
CEILING_RAISES = 2
# four halvings in log frequency from the requirement to the ceiling, a grid of 13 % steps
SEARCH_STEPS = 4
SUPPLIES = {"fmax_ghz_600mv": 0.60, "fmax_ghz_700mv": 0.70, "fmax_ghz_800mv": 0.80}
# where each search starts on its grid, in GHz, from this bench's runs on the present prescaler (2026-12-24); a
# wrong guess costs a run for each grid step it is off, and the figure is the same
FIRST_GUESS_GHZ = {
    "tt": {"fmax_ghz": 28.1, "fmax_ghz_600mv": 22.0, "fmax_ghz_800mv": 31.8},
    "ss": {"fmax_ghz": 19.4, "fmax_ghz_600mv": 17.2, "fmax_ghz_700mv": 19.4, "fmax_ghz_800mv": 22.0},
    "ff": {"fmax_ghz": 40.7, "fmax_ghz_600mv": 28.1, "fmax_ghz_700mv": 36.0, "fmax_ghz_800mv": 40.7},
}

# the swallow counter closes the modulus loop at N = 4P + S, so every count holds S periods of 5 and P - S of 4
LOAD_P, LOAD_S = 4, 3
COUNTS = 3

RESET_CYCLES = 3
RAMP_S = 100e-12
GUARD_CYCLES = 6
SKEW_CYCLES = 0.75

SOURCE_OHMS = 200
CONTROL_OHMS = 1000
CONTROL_EDGE_S = 20e-12


def log(message):
    print(message, file=sys.stderr, flush=True)


def timeline(frequency):
    """Times of the reset release and of the end of the run: the first count and COUNTS more."""
    period = 1 / frequency
    release = max(RESET_CYCLES + 0.25, round(2 * RAMP_S * frequency) + 0.25) * period
    n = 4 * LOAD_P + LOAD_S
    stop = release + ((COUNTS + 1) * n + GUARD_CYCLES) * period
    return release, stop


def deck(corner, frequency, supply):
    period = 1 / frequency
    release, stop = timeline(frequency)
    # 40 steps a cycle, and no more than 2 ps, since at 8 ps steps the faulted divider's run at 3 GHz stopped on
    # its time step instead of failing to divide
    step = min(period / 40, 2e-12)
    bits = [(LOAD_P >> k) & 1 for k in (2, 1, 0)] + [(LOAD_S >> k) & 1 for k in (1, 0)]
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

Vrst rst_source vss PWL(0 {{supply}} {release:.4e} {{supply}} {release + CONTROL_EDGE_S:.4e} 0)
Rrst rst_source rst {CONTROL_OHMS}

* modulus loop closed through the swallow counter at P = {LOAD_P}, S = {LOAD_S}
Xprescaler vdd vss clock mc rst out prescaler
Xswallow vdd vss out {' '.join('vdd' if b else 'vss' for b in bits)} rst mc tc div_out swallow

* the retime's tc input as the load of tc
Xretime vdd vss vss tc vss vss vdd retime_sel retime_selb retime_miss retime

* wire loads
Cclock_driven clock_driven vss {{wire_cap*cap_factor}}
Cclock_in clock_in vss {{wire_cap*cap_factor}}
Cclock clock vss {{wire_cap*cap_factor}}
Cmc mc vss {{wire_cap*cap_factor}}
Crst rst vss {{wire_cap*cap_factor}}
Cout out vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}
Cretime_sel retime_sel vss {{wire_cap*cap_factor}}
Cretime_selb retime_selb vss {{wire_cap*cap_factor}}
Cretime_miss retime_miss vss {{wire_cap*cap_factor}}

.options method=trap abstol=1e-10
.tran {step / 4:.3e} {stop:.4e} 0 {step:.3e}
.save v(clock) v(out) v(tc) v(div_out)
.control
run
wrdata prescaler.txt v(clock) v(out) v(tc) v(div_out)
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


def divides(t, clock, out, tc, supply, release, p, s):
    """True when every count between rising tc edges after the release is N = 4P + S input cycles long and
    holds P prescaler periods, each within the merge skew of 4 or 5 cycles, with the output at full swing.

    Input cycles come from the rising edges of the prescaler's clock, so a count that is one cycle short or
    long fails however the clock's own frequency came out. At least COUNTS counts must be seen.
    """
    level = supply / 2
    edges = measure.crossings(t, clock, level, "rise")
    rises = measure.crossings(t, out, level, "rise")
    marks = measure.crossings(t, tc, level, "rise")
    marks = marks[marks > release]
    if marks.size < COUNTS + 1 or edges.size < 3:
        return False
    n = 4 * p + s
    for first, second in zip(marks[:-1], marks[1:]):
        inside = edges[(edges >= first) & (edges <= second)]
        if inside.size < 3:
            return False
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        if round((second - first) / period) != n:
            return False
        if np.count_nonzero((rises >= first) & (rises < second)) != p:
            return False
    counted = rises[(rises >= marks[0]) & (rises <= marks[-1])]
    inside = edges[(edges >= marks[0]) & (edges <= marks[-1])]
    cycles = np.diff(counted) * (inside.size - 1) / (inside[-1] - inside[0])
    if not np.all((np.abs(cycles - 4) <= SKEW_CYCLES) | (np.abs(cycles - 5) <= SKEW_CYCLES)):
        return False
    inside = (t >= marks[0]) & (t <= marks[-1])
    return bool(out[inside].max() >= 0.8 * supply and out[inside].min() <= 0.2 * supply)


def passes(corner, frequency, supply, tag):
    folder = corner.workdir / tag / f"f{frequency / 1e9:.3f}"
    spice.run(deck(corner, frequency, supply), "prescaler", folder)
    waves = read_waves(folder / "prescaler.txt")
    release, _ = timeline(frequency)
    good = divides(waves["time"], waves["v(clock)"], waves["v(out)"], waves["v(tc)"], supply, release,
                   LOAD_P, LOAD_S)
    log(f"{tag}: {frequency / 1e9:.3f} GHz {'divides' if good else 'fails'}")
    return good


def bisected(test, steps, low, high):
    """The highest of steps halvings in log frequency between a pass at low and a failure at high."""
    low, high = math.log(low), math.log(high)
    for _ in range(steps):
        middle = (low + high) / 2
        if test(math.exp(middle)):
            low = middle
        else:
            high = middle
    return math.exp(low)


def below_requirement(test, steps, required, low_end):
    """The search below a failing requirement: 0 when the low end fails too."""
    if not test(low_end):
        return 0.0
    return bisected(test, steps, low_end, required)


def grid_frequency(index, steps, required=REQUIRED_HZ, ceiling=CEILING_HZ):
    """Point index of the search grid: the points that steps halvings in log frequency reach between the
    requirement and the ceiling, continued above the ceiling with the same ratio."""
    return required * (ceiling / required) ** (index / 2 ** steps)


def highest_frequency(test, steps, guess, required=REQUIRED_HZ, low_end=LOW_HZ, ceiling=CEILING_HZ):
    """Highest frequency at which test(frequency) passes, and whether it is only a bound.

    The required frequency is tried first. When it fails, the search bisects between the low end and it, and a
    failing low end gives 0, so no figure at or above the requirement comes from a divider that fails there.
    When it passes, the search walks the grid from the point nearest guess, up while the points pass and down
    while they fail, and gives the highest point that passed next to one that failed. A pass at the highest
    grid point at or below the raised ceiling is returned as a bound."""
    if not guess > 0:
        raise ValueError(f"no first guess of {guess} Hz")
    top = int(math.floor(2 ** steps * math.log(ceiling * CEILING_RAISE ** CEILING_RAISES / required)
                         / math.log(ceiling / required) + 1e-9))
    if not test(required):
        return below_requirement(test, steps, required, low_end), False
    index = round(2 ** steps * math.log(guess / required) / math.log(ceiling / required))
    index = min(max(index, 1), top)
    if test(grid_frequency(index, steps, required, ceiling)):
        while index < top:
            if not test(grid_frequency(index + 1, steps, required, ceiling)):
                return grid_frequency(index, steps, required, ceiling), False
            index += 1
        return grid_frequency(top, steps, required, ceiling), True
    index -= 1
    while index > 0 and not test(grid_frequency(index, steps, required, ceiling)):
        index -= 1
    return grid_frequency(index, steps, required, ceiling), False


def main():
    corner = spice.corner_from_environment()
    stages = spice.StageClock(log)
    guesses = FIRST_GUESS_GHZ.get(corner.name, {})
    results = {}
    runs = [("fmax_ghz", corner.vdd, "corner_supply")]
    runs += [(name, supply, name) for name, supply in SUPPLIES.items() if abs(supply - corner.vdd) > 1e-6]
    for name, supply, tag in runs:
        # with no guess for the corner, the walk starts halfway up the grid in log frequency
        guess = guesses.get(name, 1e-9 * math.sqrt(REQUIRED_HZ * CEILING_HZ)) * 1e9
        value, bound = highest_frequency(lambda f: passes(corner, f, supply, tag), SEARCH_STEPS, guess)
        if bound:
            log(f"{name}: the raised ceiling of {value / 1e9:.3f} GHz still divides, so this figure is a lower bound")
        results[name] = value
        stages.end(f"{name} search")
    for name, supply in SUPPLIES.items():
        if abs(supply - corner.vdd) <= 1e-6:
            results[name] = results["fmax_ghz"]
    for name in ["fmax_ghz", *SUPPLIES]:
        print(f"{name} = {results[name] / 1e9:.3f}")
    print(f"cpu_minutes = {stages.total():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"prescaler bench failed: {error}")
        sys.exit(1)
