import re
import sys
from pathlib import Path

import numpy as np

from benches import loop
from sim import measure, ring, spice

REFERENCE_HZ = 250e6
PERIOD_S = 1 / REFERENCE_HZ
REFERENCE_EDGE_S = 20e-12
REFERENCE_SOURCE_OHMS = 200
LOGIC_EDGE_S = 20e-12
LOGIC_SOURCE_OHMS = 500
LOAD_F = 20e-15
START_S = 0.5e-9
P, S = 5, 0

TARGET_HZ = 5.0e9
# first guess of band and code near the target, then a search on the free-running ring, since each missed guess
# costs a ring run; tt is where the search ended on the present ring, ss and ff the band and code next above
# the tuning bench's lock code in the sign-off run on commit 1e384b1
FIRST_GUESS = {"tt": (2, 56), "ss": (1, 93), "ff": (4, 84)}
# a typical lock code keeps room for drift and the wake preset at both ends
CODE_SPAN = (16, 111)
BANDS = range(8)
MIDDLE_CODE = 64
NEAR = 0.015
# priors for the first moves, replaced by the measured points as they come. With large passives the ring rose
# 0.28 to 0.30 % a code between codes 64 and 111, and its bands lay 1.14 to 1.17 apart at code 64, against
# 1.2 to 1.3 in the plan
LOG_STEP_PER_CODE = 0.003
BAND_RATIO = 1.2
SEARCH_RUNS = 8

STANDBY_CYCLES = 6
STANDBY_SETTLE_CYCLES = 2
# The slowest corner settled in 15 cycles and tt in 10; a node still moving after cycle 16 fails the bench.
WAKE_CYCLES = 20
# a node counts as settled only if it stays inside its band for this many cycles before the run ends
GUARD_CYCLES = 4
QUARTER_CODE = 0.25
PROBE_A = 20e-9
# the detector's sense amplifier, clocked by the woken replica each reference cycle, collapsed the time step
# with 10 ps (see the standby wake note)
MAX_STEPS_S = (5e-12, 3e-12, 2e-12)
# at ff on the ring with stage 2 doubled the wake run collapsed at 5 and at 3 ps, and those two tries took about
# 5 of the bench's 30 minutes
WAKE_FIRST_STEP_S = {"ff": 2e-12}
OPTIONS = ".options method=gear rshunt=1e12"
SETTLED_NODES = ("nbias", "vn", "vp")
# starving gates of the refbuf replica, behind their own RC from vn and vp; reported beside wake_cycles
REPLICA_NODES = {"vn_replica": "vn", "vp_replica": "vp"}
PARENTS = ("mdll", "ring", "divider")
ASLEEP = ("xring", "xrefbuf", "xdivider")


def log(message):
    print(message, file=sys.stderr, flush=True)


def mean_current(t, current, start, period, periods):
    """Mean current drawn from a supply over a whole number of periods from start; ngspice gives a drawn
    current as negative, so the result is positive for a load."""
    t, current = measure._checked(t, current)
    if periods < 1 or int(periods) != periods:
        raise measure.MeasurementError("the window needs a whole number of periods")
    stop = start + periods * period
    if not (t[0] <= start and stop <= t[-1]):
        raise measure.MeasurementError("current window lies outside the waveform")
    inside = (t > start) & (t < stop)
    grid = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(grid, t, current)
    return -float(np.trapezoid(values, grid) / (stop - start))


def cycle_means(t, v, start, period, cycles):
    """Mean of v over each of `cycles` whole periods from start."""
    t, v = measure._checked(t, v)
    stop = start + cycles * period
    if not (t[0] <= start and stop <= t[-1] + 1e-6 * period):
        raise measure.MeasurementError("cycle window lies outside the waveform")
    means = []
    for k in range(cycles):
        low, high = start + k * period, start + (k + 1) * period
        inside = (t > low) & (t < high)
        grid = np.concatenate([[low], t[inside], [high]])
        means.append(np.trapezoid(np.interp(grid, t, v), grid) / period)
    return np.array(means)


def settle_count(means, final, tolerance, guard=GUARD_CYCLES):
    """Whole cycles from the start until every later cycle mean lies within tolerance of final.

    A signal that is not inside the band for the last `guard` cycles has not settled, and raises."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or means.size <= guard or not np.all(np.isfinite(means)):
        raise measure.MeasurementError("too few or non-finite cycle means")
    if not (np.isfinite(final) and np.isfinite(tolerance) and tolerance > 0):
        raise measure.MeasurementError(f"bad final value {final} or tolerance {tolerance}")
    outside = np.nonzero(np.abs(means - final) > tolerance)[0]
    if outside.size == 0:
        return 0
    count = int(outside[-1] + 1)
    if count > means.size - guard:
        raise measure.MeasurementError(f"not settled: cycle {outside[-1]} of {means.size} lies "
                                       f"{means[outside[-1]] - final:+.3g} from the final value, band {tolerance:.3g}")
    return count


def code_tolerances(at_code, next_code, probed, quarter=QUARTER_CODE):
    """Settling bands in volts for nbias, vn and vp from operating points at code, code + 1, and at code with a
    small current drawn from nbias. vn and vp take a quarter of their own code step. nbias does not move with
    code, so its band is the nbias change that moves vn and vp by a quarter step, the tighter of the two."""
    for point in (at_code, next_code, probed):
        if not all(np.isfinite(point.get(name, np.nan)) for name in SETTLED_NODES):
            raise measure.MeasurementError(f"operating point lacks a node: {point}")
    step_vn = next_code["vn"] - at_code["vn"]
    step_vp = next_code["vp"] - at_code["vp"]
    if not (step_vn > 0 and step_vp < 0):
        raise measure.MeasurementError(f"a code step moved vn by {step_vn:g} V and vp by {step_vp:g} V")
    probe_nbias = probed["nbias"] - at_code["nbias"]
    probe_vn = probed["vn"] - at_code["vn"]
    probe_vp = probed["vp"] - at_code["vp"]
    if not (probe_nbias != 0 and probe_vn * probe_nbias > 0 and probe_vp * probe_nbias < 0):
        raise measure.MeasurementError(f"the nbias probe moved nbias {probe_nbias:g}, vn {probe_vn:g}, vp {probe_vp:g} V")
    nbias = min(abs(probe_nbias * step_vn / probe_vn), abs(probe_nbias * step_vp / probe_vp))
    return {"nbias": quarter * nbias, "vn": quarter * abs(step_vn), "vp": quarter * abs(step_vp)}


def split_supplies(sources, top="mdll", expose=(), asleep=()):
    """Copy of the parent subcircuits in which every leaf instance takes its supply from a global net of its
    own, vdd_<path>, and each node named in expose becomes the global net probe_<name> of the top level. The
    top-level instances named in asleep take their sleep input from the global net probe_asleep.

    sources maps each parent's name to its netlist text. Returns the netlist text and the supply names."""
    bodies = {}
    for name, text in sources.items():
        lines = []
        for raw in text.splitlines():
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        definition = None
        for line in lines:
            tokens = line.split()
            if tokens and tokens[0].lower() == ".subckt":
                definition = [tokens[1], tokens[2:], []]
            elif tokens and tokens[0].lower() == ".ends":
                if definition is None:
                    raise spice.SimulationError(f".ends without .subckt in {name}")
                bodies[definition[0]] = definition
                definition = None
            elif definition is not None and tokens and not tokens[0].startswith("*"):
                definition[2].append(tokens)
    if top not in bodies:
        raise spice.SimulationError(f"no subcircuit {top} in the parent netlists")

    supplies = []
    output = []

    def copy(name, prefix, is_top):
        _, ports, body = bodies[name]
        new_name = f"split_{prefix}{name}" if prefix or not is_top else f"split_{name}"
        lines = [f".subckt {new_name} {' '.join(ports)}"]
        for tokens in body:
            tokens = list(tokens)
            if is_top:
                tokens = [tokens[0]] + [f"probe_{t}" if t in expose else t for t in tokens[1:]]
                if tokens[0].lower() in asleep:
                    tokens = [tokens[0]] + ["probe_asleep" if t == "sleep" else t for t in tokens[1:]]
            if tokens[0][0].lower() == "x":
                instance = tokens[0][1:].lower()
                cell = tokens[-1]
                if cell in bodies:
                    tokens[-1] = copy(cell, f"{prefix}{instance}_", False)
                elif tokens[1] == "vdd":
                    supply = f"vdd_{prefix}{instance}"
                    tokens[1] = supply
                    supplies.append(supply)
                elif tokens[1] != "vss":
                    raise spice.SimulationError(f"instance {tokens[0]} of {name} starts with neither vdd nor vss")
            lines.append(" ".join(tokens))
        lines.append(f".ends {new_name}")
        output.append("\n".join(lines))
        return new_name

    copy(top, "", True)
    if not supplies:
        raise spice.SimulationError("no leaf instance takes vdd")
    nets = supplies + [f"probe_{name}" for name in expose] + (["probe_asleep"] if asleep else [])
    return f".global {' '.join(nets)}\n" + "\n\n".join(output) + "\n", supplies


def parents_text():
    return {name: spice.circuit(name).read_text() for name in PARENTS}


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return {k: (value >> k) & 1 for k in range(width)}


def reference_source(corner, cycles):
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = START_S + k * PERIOD_S
        fall = rise + PERIOD_S / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE_S, corner.vdd), (fall, corner.vdd),
                   (fall + REFERENCE_EDGE_S, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def logic_outputs(corner, band, code, wake):
    """The logic's outputs as level sources through a source resistance; sleep falls and relock rises at the
    time wake, and they hold their standby levels if wake is None and their woken levels if it is "awake"."""
    levels = {f"code{k}": bit for k, bit in bits(code, 7).items()}
    levels.update({f"band{k}": bit for k, bit in bits(band, 3).items()})
    levels.update({f"p{k}": bit for k, bit in bits(P, 3).items()})
    levels.update({f"s{k}": bit for k, bit in bits(S, 2).items()})
    levels.update({"rst": 1, "inj_en": 1})
    lines = []
    for name, level in levels.items():
        lines.append(f"Vlogic_{name} logic_{name} 0 {level * corner.vdd:g}")
        lines.append(f"Rlogic_{name} logic_{name} {name} {LOGIC_SOURCE_OHMS}")
    for name, before in (("sleep", 1), ("relock", 0)):
        if wake is None:
            lines.append(f"Vlogic_{name} logic_{name} 0 {before * corner.vdd:g}")
        elif wake == "awake":
            lines.append(f"Vlogic_{name} logic_{name} 0 {(1 - before) * corner.vdd:g}")
        else:
            after = 1 - before
            lines.append(f"Vlogic_{name} logic_{name} 0 PWL(0 {before * corner.vdd:g} {wake:.6e} {before * corner.vdd:g} "
                         f"{wake + LOGIC_EDGE_S:.6e} {after * corner.vdd:g})")
        lines.append(f"Rlogic_{name} logic_{name} {name} {LOGIC_SOURCE_OHMS}")
    return lines


def top_lines(corner, band, code, wake, cycles, top="mdll", supplies=("vdd",)):
    ports = ("ref sleep relock rst inj_en code6 code5 code4 code3 code2 code1 code0 band2 band1 band0 "
             "p2 p1 p0 s1 s0 ref_r early miss div_out clk_out")
    lines = [f"V{supply} {supply} 0 {corner.vdd}" for supply in supplies]
    lines += [
        "",
        "* reference with real edges through a source resistance",
        f"Vreference reference_source 0 PWL({reference_source(corner, cycles)})",
        f"Rreference reference_source ref {REFERENCE_SOURCE_OHMS}",
        "",
        "* logic outputs",
        *logic_outputs(corner, band, code, wake),
        "",
        f"Xmdll vdd 0 {ports} {top}",
        f"Cload clk_out 0 {LOAD_F}",
        "",
        "* logic inputs, one gate each, on their own supply",
        f"Vdd_logic vdd_logic 0 {corner.vdd}",
    ]
    for name in ("ref_r", "early", "miss", "div_out"):
        lines.append(f"Xlogic_{name} vdd_logic 0 {name} logic_in_{name} pdbuf")
    return lines


def include_lines(corner):
    return [spice.header_lines(corner), *(f".include {spice.circuit(name)}" for name in ("ring", "divider", "mdll"))]


def wake_lines(corner, band, code):
    wake = START_S + STANDBY_CYCLES * PERIOD_S
    lines = [f"standby and wake of liemdll at band {band} code {code}", *include_lines(corner), ""]
    lines += top_lines(corner, band, code, wake, STANDBY_CYCLES + WAKE_CYCLES + 1)
    return lines, wake + WAKE_CYCLES * PERIOD_S + 0.1e-9


def split_lines(corner, band, code, folder):
    text, supplies = split_supplies(parents_text())
    path = Path(folder) / "blocks.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    lines = [f"standby of liemdll with a supply per block at band {band} code {code}", spice.header_lines(corner),
             f".include {path}", ""]
    lines += top_lines(corner, band, code, None, STANDBY_CYCLES + 1, top="split_mdll", supplies=("vdd", *supplies))
    return lines, START_S + STANDBY_CYCLES * PERIOD_S + 0.1e-9, supplies


def transient_deck(lines, stop, max_step, initial, output, vectors):
    return "\n".join([
        *lines,
        "",
        *initial,
        OPTIONS,
        f".tran 1p {stop:.6e} 0 {max_step:g}" + (" uic" if initial else ""),
        ".control",
        "run",
        f"wrdata {output} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]) + "\n"


def standby_conditions(lines, folder):
    """Initial conditions from the standby operating point with 10 Gohm from every node to ground."""
    deck = "\n".join([*lines, "", ".options rshunt=1e10", ".control", "op", "print all > nodes.txt", ".endc",
                      ".end"]) + "\n"
    spice.run(deck, "standby_point", folder)
    return loop.initial_conditions(Path(folder) / "nodes.txt")


def wake_steps(corner_name):
    """Maximum steps to try in turn for the wake run at a corner."""
    first = WAKE_FIRST_STEP_S.get(corner_name, MAX_STEPS_S[0])
    steps = tuple(step for step in MAX_STEPS_S if step <= first)
    if not steps:
        raise spice.SimulationError(f"no maximum step at or below {first:g} s")
    return steps


def run_transient(lines, stop, output, vectors, name, folder, steps=MAX_STEPS_S):
    """Run a transient from its operating point at the first maximum step that keeps the time step from
    collapsing. Where the operating point with 1 Tohm shunts fails (ff), the run starts instead from the
    operating point with 10 Gohm shunts, so floating nodes begin where those shunts put them."""
    folder = Path(folder)
    initial = []
    steps = list(steps)
    while True:
        try:
            return spice.run(transient_deck(lines, stop, steps[0], initial, output, vectors), name, folder)
        except spice.SimulationError as error:
            log_path = folder / f"{name}.log"
            text = log_path.read_text() if log_path.is_file() else ""
            if not initial and ("initial timepoint" in text or "Transient op failed" in text):
                log(f"{name}: no operating point with 1 Tohm shunts, starting from the one with 10 Gohm")
                initial = standby_conditions(lines, folder)
            elif "timestep too small" in text.lower() and len(steps) > 1:
                log(f"{name}: time step collapsed at a maximum step of {steps[0]:g} s, running again")
                steps.pop(0)
            else:
                raise error


def operating_deck(corner, band, code, folder):
    """Operating points of the woken bias and DAC at code, code + 1, and at code with PROBE_A drawn from nbias.

    The ring, refbuf and divider stay asleep: their gates on vn and vp draw no current, and the woken ring with
    its bistable stages stopped the operating point at ff."""
    text, supplies = split_supplies(parents_text(), expose=("nbias",), asleep=ASLEEP)
    path = Path(folder) / "probe.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    lines = [f"operating points of the woken liemdll at band {band} code {code}", spice.header_lines(corner),
             f".include {path}", ""]
    lines += top_lines(corner, band, code, "awake", 1, top="split_mdll", supplies=("vdd", *supplies))
    lines += [
        "Iprobe probe_nbias 0 0",
        f"Vasleep probe_asleep 0 {corner.vdd}",
        "",
        "* the operating point at ff failed after gmin and source stepping with 1 Tohm from every node to ground",
        "* and converges with 10 Gohm, which moves nbias, vn and vp by about a microvolt",
        ".options rshunt=1e10",
        "",
    ]
    changed = bits(code + 1, 7)
    alter_up = [f"alter vlogic_code{k} dc = {bit * corner.vdd:g}" for k, bit in changed.items()]
    alter_back = [f"alter vlogic_code{k} dc = {bit * corner.vdd:g}" for k, bit in bits(code, 7).items()]
    show = "print v(xmdll.vn) v(xmdll.vp) v(probe_nbias)"
    lines += [
        ".control",
        "op", "echo point at_code", show,
        *alter_up, "op", "echo point next_code", show,
        *alter_back, f"alter iprobe dc = {PROBE_A:g}", "op", "echo point probed", show,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_points(log_text):
    """Node voltages printed after each 'point NAME' line of an operating-point log."""
    points = {}
    current = None
    for line in log_text.splitlines():
        hit = re.match(r"^\s*point (\w+)\s*$", line)
        if hit:
            current = points.setdefault(hit.group(1), {})
            continue
        hit = re.match(r"^\s*v\((?:xmdll\.)?(?:probe_)?(\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if hit and current is not None:
            current[hit.group(1)] = float(hit.group(2))
    for name in ("at_code", "next_code", "probed"):
        if name not in points or set(points[name]) != set(SETTLED_NODES):
            raise spice.SimulationError(f"operating point {name} was not printed whole: {points.get(name)}")
    return points


def quiet_current(t, current, start, period, periods):
    """Mean current over the second quarter and the last quarter of each period from a rising reference edge,
    where the reference has been still for a quarter period: the static leakage."""
    t, current = measure._checked(t, current)
    if periods < 1 or int(periods) != periods:
        raise measure.MeasurementError("the window needs a whole number of periods")
    values = []
    for k in range(int(periods)):
        for first in (0.25, 0.75):
            low = start + (k + first) * period
            values.append(mean_current(t, current, low, period / 4, 1))
    return float(np.mean(values))


def band_points(runs, band):
    return sorted((code, frequency) for (known_band, code), frequency in runs.items() if known_band == band)


def code_slope(runs):
    """Mean rise of log frequency a code over the bands with two or more measured codes, or the prior."""
    slopes = []
    for band in sorted({band for band, _ in runs}):
        known = band_points(runs, band)
        if len(known) >= 2:
            (code_a, frequency_a), (code_b, frequency_b) = known[0], known[-1]
            slope = np.log(frequency_b / frequency_a) / (code_b - code_a)
            if not slope > 0:
                raise measure.MeasurementError(f"the ring does not speed up with code in band {band}: {known}")
            slopes.append(slope)
    return float(np.mean(slopes)) if slopes else LOG_STEP_PER_CODE


def middle_logs(runs, slope):
    """Log frequency at the middle code of every band, from its own nearest point where it has one, and
    otherwise from the nearest measured band and the band ratio."""
    measured = {}
    for band in sorted({band for band, _ in runs}):
        code, frequency = min(band_points(runs, band), key=lambda point: abs(point[0] - MIDDLE_CODE))
        measured[band] = np.log(frequency) + slope * (MIDDLE_CODE - code)
    ratios = []
    ordered = sorted(measured)
    for faster, slower in zip(ordered, ordered[1:]):
        ratio = (measured[faster] - measured[slower]) / (slower - faster)
        if not ratio > 0:
            raise measure.MeasurementError(f"the ring does not slow from band {faster} to band {slower}")
        ratios.append(ratio)
    log_ratio = float(np.mean(ratios)) if ratios else np.log(BAND_RATIO)
    logs = {}
    for band in BANDS:
        nearest = min(ordered, key=lambda known: (abs(known - band), known))
        logs[band] = measured[nearest] - (band - nearest) * log_ratio
    return logs


def predicted_code(runs, band, slope, middle):
    """Code at which a band reaches the target, unrounded: a secant through the two measured points of the
    band that bracket the target or lie nearest it, one point and the slope, or the band's middle estimate."""
    target = np.log(TARGET_HZ)
    known = [(code, np.log(frequency)) for code, frequency in band_points(runs, band)]
    if len(known) >= 2:
        below = [point for point in known if point[1] <= target]
        above = [point for point in known if point[1] > target]
        if below and above:
            pair = [max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])]
        else:
            pair = sorted(known, key=lambda point: abs(point[1] - target))[:2]
        (code_a, log_a), (code_b, log_b) = pair
        secant = (log_b - log_a) / (code_b - code_a)
        if not secant > 0:
            raise measure.MeasurementError(f"the ring does not speed up with code in band {band}")
        return code_a + (target - log_a) / secant
    if known:
        code, value = known[0]
        return code + (target - value) / slope
    return MIDDLE_CODE + (target - middle[band]) / slope


def next_guess(runs, band):
    """Next band and code to run after a miss in band. The present band is kept while it reaches the target
    inside the code span, since its secant needs no band ratio. Otherwise the band whose code lands nearest
    the middle, and where none lands inside, the code span's edge of the band nearest to reaching."""
    slope = code_slope(runs)
    middle = middle_logs(runs, slope)
    low, high = CODE_SPAN
    wanted = {known: predicted_code(runs, known, slope, middle) for known in BANDS}
    if not all(np.isfinite(value) for value in wanted.values()):
        raise measure.MeasurementError(f"no finite code estimate from the runs {runs}")
    inside = [known for known in BANDS if low <= round(wanted[known]) <= high]
    if band in inside:
        choice = band
    elif inside:
        choice = min(inside, key=lambda known: (abs(wanted[known] - MIDDLE_CODE), abs(known - band)))
    else:
        choice = min(BANDS, key=lambda known: (max(low - wanted[known], wanted[known] - high), abs(known - band)))
    code = int(round(min(max(wanted[choice], low), high)))
    if (choice, code) in runs:
        raise measure.MeasurementError(f"no band and code near {TARGET_HZ / 1e9:.1f} GHz: the nearest, band "
                                       f"{choice} code {code}, ran at {runs[choice, code] / 1e9:.3f} GHz")
    return choice, code


def ring_frequency(corner, band, code, folder):
    result = ring.free_running(corner, band, code, cycles=4, folder=folder)
    frequency = result.get("frequency") if isinstance(result, dict) else None
    if not (isinstance(frequency, (int, float)) and np.isfinite(frequency) and frequency > 0):
        raise measure.MeasurementError(f"free-running ring at band {band} code {code} gave {result!r}")
    return float(frequency)


def search_code(corner, folder):
    """Band and code whose free-running ring lies within NEAR of the target, from the corner's first guess,
    and the number of ring runs it took."""
    band, code = FIRST_GUESS[corner.name]
    runs = {}
    while len(runs) < SEARCH_RUNS:
        frequency = ring_frequency(corner, band, code, folder)
        runs[band, code] = frequency
        log(f"free-running ring at band {band} code {code}: {frequency / 1e9:.3f} GHz")
        if abs(frequency / TARGET_HZ - 1) <= NEAR and CODE_SPAN[0] <= code <= CODE_SPAN[1]:
            return band, code, frequency, len(runs)
        band, code = next_guess(runs, band)
    raise measure.MeasurementError(f"no band and code near {TARGET_HZ / 1e9:.1f} GHz after {len(runs)} runs")


def main():
    corner = spice.corner_from_environment()
    folder = corner.workdir
    if corner.name not in FIRST_GUESS:
        raise spice.SimulationError(f"no first guess of band and code for corner {corner.name}")
    log(f"standby bench at {corner.name}: {corner.vdd} V, {corner.temp} C")
    stages = spice.StageClock(log)
    band, code, frequency, search_runs = search_code(corner, folder / "ring")
    log(f"search ended after {search_runs} ring runs")
    stages.end("ring search")

    # settling bands from operating points
    points = read_points(spice.run(operating_deck(corner, band, code, folder / "operating"), "operating",
                                   folder / "operating"))
    tolerances = code_tolerances(points["at_code"], points["next_code"], points["probed"])
    final = points["at_code"]
    log("final " + ", ".join(f"{name} {final[name]:.5f} V" for name in SETTLED_NODES))
    log("band " + ", ".join(f"{name} {tolerances[name] * 1e6:.1f} uV" for name in SETTLED_NODES))
    stages.end("operating points")

    # current by block
    start = START_S + STANDBY_SETTLE_CYCLES * PERIOD_S
    periods = STANDBY_CYCLES - STANDBY_SETTLE_CYCLES
    lines, stop, supplies = split_lines(corner, band, code, folder / "split")
    run_transient(lines, stop, "split.txt", [f"i(v{supply})" for supply in supplies], "split", folder / "split")
    waves = spice.read_wrdata(folder / "split" / "split.txt")
    blocks = {}
    for supply in supplies:
        current = waves[f"i(v{supply})"]
        blocks[supply[4:]] = (mean_current(waves["time"], current, start, PERIOD_S, periods),
                              quiet_current(waves["time"], current, start, PERIOD_S, periods))
    stages.end("current by block")

    # standby and wake of the whole IP
    lines, stop = wake_lines(corner, band, code)
    replica = [name for name in REPLICA_NODES if re.search(rf"\b{name}\b", spice.circuit("refbuf").read_text())]
    vectors = ["i(vvdd)", "v(sleep)", "v(ref)", *(f"v(xmdll.{name})" for name in SETTLED_NODES),
               *(f"v(xmdll.xrefbuf.{name})" for name in replica)]
    run_transient(lines, stop, "wake.txt", vectors, "wake", folder / "wake", wake_steps(corner.name))
    stages.end("standby and wake")
    waves = spice.read_wrdata(folder / "wake" / "wake.txt")
    t = waves["time"]
    current = mean_current(t, waves["i(vvdd)"], start, PERIOD_S, periods)
    leakage = quiet_current(t, waves["i(vvdd)"], start, PERIOD_S, periods)
    split_total = sum(value[0] for value in blocks.values())
    if abs(split_total - current) > 0.05 * abs(current) + 2e-9:
        raise measure.MeasurementError(f"blocks sum to {split_total * 1e6:.4f} uA against {current * 1e6:.4f} uA")

    wake = START_S + STANDBY_CYCLES * PERIOD_S
    counts = {}
    for name in SETTLED_NODES:
        means = cycle_means(t, waves[f"v(xmdll.{name})"], wake, PERIOD_S, WAKE_CYCLES)
        log(f"{name} cycle means from wake, mV from final: " +
            " ".join(f"{(m - final[name]) * 1e3:+.3f}" for m in means))
        counts[name] = settle_count(means, final[name], tolerances[name])

    replica_counts = {}
    for name in replica:
        means = cycle_means(t, waves[f"v(xmdll.xrefbuf.{name})"], wake, PERIOD_S, WAKE_CYCLES)
        node = REPLICA_NODES[name]
        log(f"{name} cycle means from wake, mV from final: " +
            " ".join(f"{(m - final[node]) * 1e3:+.3f}" for m in means))
        try:
            replica_counts[name] = settle_count(means, final[node], tolerances[node])
        except measure.MeasurementError as error:
            log(f"{name}: {error}; no count printed")

    print(f"band = {band}")
    print(f"code = {code}")
    print(f"ring_ghz = {frequency / 1e9:.3f}")
    print(f"search_runs = {search_runs}")
    for name, (whole, quiet) in sorted(blocks.items(), key=lambda item: -item[1][0]):
        print(f"current_{name}_ua = {whole * 1e6:.4f}")
        print(f"leakage_{name}_ua = {quiet * 1e6:.4f}")
    print(f"leakage_ua = {leakage * 1e6:.4f}")
    print(f"current_ua = {current * 1e6:.4f}")
    for name in SETTLED_NODES:
        print(f"band_{name}_uv = {tolerances[name] * 1e6:.2f}")
        print(f"wake_cycles_{name} = {counts[name]}")
    print(f"wake_cycles = {max(counts.values())}")
    for name, count in replica_counts.items():
        print(f"wake_cycles_{name} = {count}")
    print(f"cpu_minutes = {stages.total():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"standby bench failed: {error}")
        sys.exit(1)
