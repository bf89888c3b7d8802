import csv
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from benches import cosim, loop_behavioural
from model import bandwidth, filter_step, lock, parameters
from sim import measure, ring, spice

REFERENCE_HZ = 250e6
N = 20
P, S = 5, 0
TARGET_HZ = N * REFERENCE_HZ

# The logic's run rises on the falling edge after rising reference edge HOLD_CYCLES, the least that the wrapper's
# configuration writes leave, so the logic takes over after the edge of index RELEASE_EDGE. Until then the
# wrapper runs the ring injected at the preset with the integrator held (LIVE_START), so that those cycles settle
# the running ring rather than a held one, which left the filter nodes 3 mV off for some 30 cycles.
HOLD_CYCLES = 12
RELEASE_EDGE = HOLD_CYCLES - 1
# The ring starts on the first reference edge, so the first framed injection is the next one. The reference
# moves late there, since the first ring cycle after the start is long and at ss a trial near lock was otherwise
# timed by the select from its first injection on.
STEP_CYCLE = 1
# the settling run holds its behavioural ring until the logic's run, and steps two edges on
SETTLING_STEP_CYCLE = RELEASE_EDGE + 2
WINDOW_CYCLES = 16
SPUR_CYCLES = 16
DONE_CYCLES = WINDOW_CYCLES + 2
MAX_LOCK_CYCLES = 96
PHASE_STEP_S = 40e-12
START_GAIN = 3
START_OFFSET_CODES = 2.0
REFERENCE_EDGE_S = 20e-12
REFERENCE_SOURCE_OHMS = 200
LOAD_F = 20e-15
CODE_SPAN = (8, 119)
# the plan's band search tries every band at this code
BAND_TRIAL_CODE = ring.BAND_TRIAL_CODE
MAX_STEP_S = 4e-12
START_S = 0.5e-9
# The injected-edge error of a frozen run settles slowly (doc/notes/loop-filter-settling.md). Both trials of a
# pair drift the same way, which moves the pair's zero crossing, and the run in lock seeks its own flip, so a
# trial runs 18 reference cycles and is read over its last four. From cycle 18 to 24 the mean error moved by at
# most 0.5 ps at ss and 0.2 ps at tt and ff.
CALIBRATION_CYCLES = 18
SETTLE_RAMP_S = 1e-9
# the bias starts slowly from zero at ff: after 3 ns the ring still ran at a third of its speed
SETTLE_S = 20e-9
CALIBRATION_OFFSET = 4
FIRST_TRIAL_ATTEMPTS = 3
CALIBRATION_MARGIN_S = 2e-12
# the second trial lies just on the fast side of the predicted lock point, so that the line through both
# trials spans most of the way from the first trial to lock; 2.5 codes left them half a code apart at tt
SECOND_TRIAL_CODES = 0.5
# the pair of first trials, both on the fast side at every corner (the injected ring locked 1.3 to 1.9 codes
# above the free ring's estimate), run at once
PAIR_SPACING = 2
TRACKING_GAIN = bandwidth.tracking_gain()
# The two-run form: reference cycles on transistors from the calibrated code, and the settling run on the
# behavioural ring and divider. The transistor run seeks the detector's flip from a 32nd of a code a decision,
# since the calibration finds where the error crosses zero and at the tracking gain eight decisions move the code
# by only a 32nd of a code. The integrator then must reach the tracking gain by itself. From a 16th of a code
# the ss run overshot by 0.8 code, since the filter's lag there is some five reference cycles.
SEEK_GAIN = 8
SEEK_CYCLES = 12
# The eight after the seek are judged in lock and give the spur, duty and power. The reference then moves
# CHECK_STEP_S later, for a correction of known sign, and the error's response over the stepped cycle and the
# two after it gives the return map's slope at the lock point, since no step larger than the tracking gain's
# reaches the ring before the third. From the falling edge after the next reference edge the integrator is held at
# one code a decision, and the model is compared with the transistors over four of those decisions. The wait is
# held over the first two edges of the hold, and with the wait after each step the fourth decision reaches the
# error twelve cycles from the stepped one.
IN_LOCK_CYCLES = 8
RETURN_MAP_CYCLES = 3
COARSE_GAIN = 3
COARSE_DECISIONS = 4
STEP_RESPONSE_CYCLES = 12
TRANSISTOR_CYCLES = SEEK_CYCLES + IN_LOCK_CYCLES + STEP_RESPONSE_CYCLES
# The model's DAC filter starts from the sleeping DAC, and the wake count, over which it settles bypassed, sets
# when its ring starts. Its cycles in lock before its step let the dither settle.
MODEL_WAKE_CYCLES = 8
MODEL_LEAD_CYCLES = 8
CORRECTION_ERROR_S = 10e-12
# the integrator is held over the cycles of the writes and one more, in which the phase step of the first framed
# injection dies away
FROZEN_CYCLES = 12
FREEZE_EDGES = FROZEN_CYCLES + STEP_CYCLE - RELEASE_EDGE
CHECK_STEP_S = 20e-12
FINE_GAIN = 6
START_ERROR_S = 20e-12
FIN_AREA = 7.29e-16
FIN_PERIMETER = 5.4e-8


class SelectTimed(spice.SimulationError):
    """A trial whose injected edges followed the select, so that its error is no measure."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def ring_at(corner, band, code, folder):
    return ring.free_running(corner, band, code, cycles=4, folder=folder)


def choose_band(corner, folder):
    """The plan's band rule: the slowest band whose ring at the trial code runs above the target, found by
    bisection, since the frequency at a fixed code falls with the band. The lock code then lies below the trial
    code, with room for drift."""
    fast, slow = -1, 8
    trials = {}
    while slow - fast > 1:
        band = (fast + slow) // 2
        trials[band] = ring_at(corner, band, BAND_TRIAL_CODE, folder)
        log(f"band {band} at code {BAND_TRIAL_CODE}: {trials[band]['frequency'] / 1e9:.3f} GHz")
        if trials[band]["frequency"] > TARGET_HZ:
            fast = band
        else:
            slow = band
    if fast < 0:
        raise spice.SimulationError(f"no band reaches {TARGET_HZ / 1e9:.2f} GHz at code {BAND_TRIAL_CODE}")
    low = ring_at(corner, fast, CODE_SPAN[0], folder)
    log(f"band {fast}: {low['frequency'] / 1e9:.3f} to {trials[fast]['frequency'] / 1e9:.3f} GHz over codes "
        f"{CODE_SPAN[0]} to {BAND_TRIAL_CODE}")
    if low["frequency"] > TARGET_HZ:
        raise spice.SimulationError(f"band {fast} runs above {TARGET_HZ / 1e9:.2f} GHz at code {CODE_SPAN[0]}")
    return fast, (CODE_SPAN[0], low), (BAND_TRIAL_CODE, trials[fast])


def fine_sweep(corner, band, folder, below, above):
    """Lock code from secant estimates on the free-running frequency, ending on the two codes around it."""
    runs = dict([below, above])

    def bracket():
        low_code = max(c for c, r in runs.items() if r["frequency"] <= TARGET_HZ)
        high_code = min(c for c, r in runs.items() if r["frequency"] >= TARGET_HZ)
        return low_code, high_code

    for _ in range(6):
        low_code, high_code = bracket()
        if high_code - low_code <= 1:
            break
        # Secant through the two runs nearest the target, since the bracket's far end stays at code 8 and a
        # false position from it creeps toward the target a few codes a step.
        nearest = sorted(runs, key=lambda c: abs(runs[c]["frequency"] - TARGET_HZ))[:2]
        first, second = sorted(nearest)
        slope = (runs[second]["frequency"] - runs[first]["frequency"]) / (second - first)
        if slope <= 0:
            raise spice.SimulationError(f"free-running frequency does not rise from code {first} to {second}")
        estimate = first + (TARGET_HZ - runs[first]["frequency"]) / slope
        code = min(max(int(np.floor(estimate)), low_code), high_code - 1)
        candidates = [candidate for candidate in (code, code + 1) if candidate not in runs]
        with ThreadPoolExecutor(2) as pool:
            for candidate, run in zip(candidates, pool.map(lambda c: ring_at(corner, band, c, folder), candidates)):
                runs[candidate] = run
    low_code, high_code = bracket()
    if high_code - low_code != 1:
        raise spice.SimulationError(f"fine sweep ended between codes {low_code} and {high_code}")
    low, high = runs[low_code], runs[high_code]
    fraction = (TARGET_HZ - low["frequency"]) / (high["frequency"] - low["frequency"])
    code = low_code + fraction
    gain = (high["frequency"] - low["frequency"]) / TARGET_HZ
    log(f"free-running lock code {code:.3f} in band {band}, {gain * 100:.3f} % per code, {len(runs)} runs")
    return code, runs, gain


def edge_time(k, start=START_S):
    """Nominal time of rising reference edge k, before any phase step."""
    return start + k / REFERENCE_HZ


def reference_source(corner, cycles, start, step_cycle, check_cycle=None):
    """PWL reference with real edges; from edge step_cycle on, the edges come PHASE_STEP_S late, and from edge
    check_cycle on CHECK_STEP_S later still."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = edge_time(k, start) + (PHASE_STEP_S if step_cycle is not None and k >= step_cycle else 0.0)
        rise += CHECK_STEP_S if check_cycle is not None and k >= check_cycle else 0.0
        fall = rise + 0.5 / REFERENCE_HZ
        points += [(rise, 0.0), (rise + REFERENCE_EDGE_S, corner.vdd),
                   (fall, corner.vdd), (fall + REFERENCE_EDGE_S, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def inverter_lines(name, input_node, output_node, fins):
    area, perimeter = fins * FIN_AREA, fins * FIN_PERIMETER
    junctions = f"asej={area:.4g} adej={area:.4g} psej={perimeter:.4g} pdej={perimeter:.4g}"
    return [f"N{name}_p {output_node} {input_node} vdd vdd pmos_lvt nfin={fins} {junctions}",
            f"N{name}_n {output_node} {input_node} vss vss nmos_lvt nfin={fins} {junctions}"]


def buffer_subcircuit(name, first_fins, second_fins):
    """Two transistor inverters with wire loads, the logic's input stage in the bench."""
    return "\n".join([
        f".subckt {name} vdd vss in out",
        *inverter_lines("first", "in", "middle", first_fins),
        *inverter_lines("second", "middle", "out", second_fins),
        "Cmiddle middle vss {wire_cap*cap_factor}",
        "Cout out vss {wire_cap*cap_factor}",
        f".ends {name}",
    ])


# logic input nets: the analog net, the gated net the bridge reads
LOGIC_INPUTS = {"early": "early_g", "miss": "miss_g", "div_out": "div_g"}


def circuit_lines(corner, cycles, step_cycle, check_cycle=None):
    lines = [
        spice.header_lines(corner),
        f".include {spice.circuit('ring')}",
        f".include {spice.circuit('divider')}",
        f".include {spice.circuit('mdll')}",
        "",
        "* the IP alone on vdd",
        f"Vdd vdd 0 {corner.vdd}",
        "",
        "* reference with real edges through a source impedance",
        f"Vreference reference_source 0 PWL({reference_source(corner, cycles + 1, START_S, step_cycle, check_cycle)})",
        f"Rreference reference_source ref {REFERENCE_SOURCE_OHMS}",
        "",
        "Xmdll vdd 0 ref 0 relock rst inj_en code6 code5 code4 code3 code2 code1 code0 band2 band1 band0 "
        "p2 p1 p0 s1 s0 ref_r early miss div_out clk_out mdll",
        f"Cload clk_out 0 {LOAD_F}",
        "",
        "* the logic's clock buffer on ref_r and a gate input on each of its analog inputs",
        buffer_subcircuit("logic_clock_buffer", 2, 4),
        buffer_subcircuit("logic_gate_input", 1, 2),
        "Xclock_buffer vdd 0 ref_r ref_clock logic_clock_buffer",
    ]
    for net, gated in LOGIC_INPUTS.items():
        lines += [f"Xinput_{net} vdd 0 {net} {gated} logic_gate_input",
                  f"Cwire_{net} {net} 0 {{wire_cap*cap_factor}}"]
    return lines + [""]
def held_levels(band, code, gain):
    """Logic outputs while the ring is held, for the operating point."""
    # the DAC code of the held logic is the preset rounded to the nearest code
    dac_code = min((int(round(code * 256)) + 128) >> 8, 127)
    levels = {f"code{i}": (dac_code >> i) & 1 for i in range(7)}
    levels.update({f"band{i}": (band >> i) & 1 for i in range(3)})
    levels.update({f"p{i}": (P >> i) & 1 for i in range(3)})
    levels.update({f"s{i}": (S >> i) & 1 for i in range(2)})
    levels.update({"relock": int(gain < FINE_GAIN), "rst": 1, "inj_en": 0})
    return levels


def operating_point_deck(corner, band, code, gain, filters):
    lines = ["operating point of the held loop", *circuit_lines(corner, 1, None)]
    lines += [f"Vlogic_{name} {name} 0 {level * corner.vdd:g}" for name, level in held_levels(band, code, gain).items()]
    lines += [
        f".ic v(xmdll.vn)={filters['vn']:.5f} v(xmdll.vp)={filters['vp']:.5f}",
        "* 10 Gohm from every node to ground lets the operating point settle the floating band plates and dynamic",
        "* nodes; without it the search ended in NaN at ff",
        ".options rshunt=1e10",
        ".control",
        "op",
        "print all > operating_point.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settle_deck(corner, band, code, gain, filters):
    """The held loop from zero with the supply and the logic levels ramped up, for its final state."""
    deck = operating_point_deck(corner, band, code, gain, filters)
    deck = re.sub(r"^Vdd vdd 0 (\S+)$", lambda m: f"Vdd vdd 0 PWL(0 0 {SETTLE_RAMP_S:g} {m.group(1)})", deck,
                  flags=re.M)
    deck = re.sub(r"^(Vlogic_\S+ \S+ 0) (\S+)$", lambda m: f"{m.group(1)} PWL(0 0 {SETTLE_RAMP_S:g} {m.group(2)})",
                  deck, flags=re.M)
    deck = deck.replace("op\nprint all > operating_point.txt",
                        f"tran 1p {SETTLE_S:g} 0 {MAX_STEP_S:g} uic\nwrite settle.raw all")
    return deck.replace(".options rshunt=1e10", ".options rshunt=1e10 method=gear\n.options filetype=binary")


def settled_conditions(path):
    """.ic lines for every node at the last point of a binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing settled state {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"garbled raw file {path}")
    header = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + i].split()[1] for i in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"garbled raw file {path}") from error
    values = np.frombuffer(data[marker + 8: marker + 8 + count * points * 8], dtype=float)
    if values.size != count * points:
        raise spice.SimulationError(f"short raw file {path}")
    last = values.reshape(points, count)[-1]
    lines = [f".ic v({name[2:-1]})={value:.6g}" for name, value in zip(names, last)
             if name.startswith("v(") and "#" not in name]
    if len(lines) < 100:
        raise spice.SimulationError(f"settled state holds only {len(lines)} nodes")
    return lines


# the DAC filter (16 ns) and the replica's bias filter (10 ns) settle slowest; a held operating point leaves them at
# their static values and the settle transient at ff leaves them far off, so the preset is forced on them
FILTER_NODES = {"vn": ["xmdll.vn", "xmdll.xrefbuf.vn_replica"], "vp": ["xmdll.vp", "xmdll.xrefbuf.vp_replica"]}


def preset_filters(initial, filters):
    """Initial conditions with the filter nodes set to their preset."""
    preset = {node: filters[name] for name, nodes in FILTER_NODES.items() for node in nodes}
    kept = [line for line in initial if line.split("=")[0][len(".ic v("):-1] not in preset]
    if len(initial) - len(kept) != len(preset):
        raise spice.SimulationError("the initial state lacks a filter node: " + ", ".join(sorted(preset)))
    return kept + [f".ic v({node})={value:.6g}" for node, value in preset.items()]


def initial_conditions(path):
    """.ic lines for every node of a printed operating point."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing operating point {path}")
    lines = []
    for row in path.read_text().splitlines():
        parts = row.split()
        if len(parts) != 3 or parts[1] != "=":
            raise spice.SimulationError(f"unparsed operating point line: {row!r}")
        name, value = parts[0], float(parts[2])
        if "#" in name or "(" in name:
            continue
        lines.append(f".ic v({name})={value:.6g}")
    if len(lines) < 100:
        raise spice.SimulationError(f"operating point holds only {len(lines)} nodes")
    return lines


# Gear first; the transient at ff can stop on a time step of 5e-24 s where a latch regenerates, and then the
# deck runs again with a tighter tolerance (see the loop notes)
TOLERANCES = [{"reltol": 1e-3}, {"reltol": 5e-4}, {"reltol": 2e-4}]


def loop_deck(corner, vvp, initial, cycles, step_cycle, stop_on_done, tolerance=None, check_cycle=None):
    stop = edge_time(cycles) + 0.2e-9
    nodes = {"ref_r": "ref_clock", "hold": "rst", **LOGIC_INPUTS}
    # KLU solves this deck in about four fifths of the default solver's time; the bench's other decks keep the
    # default solver, since KLU found a singular matrix in a free-running ring deck's operating point at ff
    lines = ["closed loop of liemdll on transistors", ".option klu",
             *circuit_lines(corner, cycles, step_cycle, check_cycle)]
    lines += [
        "* logic in co-simulation; rst_n of the logic comes from a power-on source",
        f"Vpower_on rst_n 0 PWL(0 0 0.2n 0 0.22n {corner.vdd})",
        cosim.logic_lines(vvp, corner.vdd, nodes),
        "* start from the held operating point, because the logic's bridges stop the operating point search",
        *initial,
        "* trap failed at a reference edge with a step of 2.5e-24 s (see the loop notes)",
        f".option method=gear rshunt=1e10 reltol={(tolerance or TOLERANCES[0])['reltol']:g}",
        ".control",
    ]
    if stop_on_done:
        lines.append(f"stop when v(done) > {corner.vdd / 2:g}")
    lines += [
        f"tran 1p {stop:.4e} 0 {MAX_STEP_S:g} uic",
        "wrdata waves.txt v(xmdll.ref_g) v(xmdll.fb) v(clk_out) i(vdd) v(ref_r) v(xmdll.sel) v(xmdll.n1) "
        "v(early) v(miss) v(rst) v(xmdll.vn) v(xmdll.vp) v(done)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


TRACE_COLUMNS = ["time_ps", "early", "miss", "integrator_code", "gain", "dac_code", "relock", "run", "inj_en",
                 "decide"]


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing logic trace {path}")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise spice.SimulationError("empty logic trace")
    missing = [key for key in TRACE_COLUMNS if key not in rows[0]]
    if missing:
        raise spice.SimulationError(f"logic trace {path} lacks " + ", ".join(missing))
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in TRACE_COLUMNS}
    except (TypeError, ValueError) as error:
        raise spice.SimulationError(f"garbled logic trace {path}: {error}") from error


def settle_cycles(edges, errors, step_time, limit=5e-12):
    """Reference cycles from the phase step until the injected-edge error stays within limit."""
    after = np.nonzero(edges >= step_time - 0.1 / REFERENCE_HZ)[0]
    if after.size == 0:
        raise measure.MeasurementError("no reference edge after the phase step")
    outside = [i for i in after if abs(errors[i]) > limit]
    if not outside:
        return 0
    return int(outside[-1] - after[0] + 1)


def cycle_table(edges, errors, margins, steps):
    """One row per injected edge: its error, the select margin, the decision and miss that the logic read for
    it at the next reference edge, and the gain, integrator and DAC codes before that edge updated them."""
    times = steps["time_ps"] * 1e-12
    rows = []
    for edge, error, margin in zip(edges, errors, margins):
        if edge + 0.5 / REFERENCE_HZ > times.max():
            break
        later = np.nonzero((times > edge + 0.5 / REFERENCE_HZ) & (times < edge + 1.5 / REFERENCE_HZ))[0]
        if later.size != 1:
            raise measure.MeasurementError(f"no single logic edge follows the injected edge at {edge:g} s")
        k = later[0]
        rows.append({"reference_edge_ns": edge * 1e9, "error_ps": error * 1e12, "select_margin_ps": margin * 1e12,
                     "early": int(steps["early"][k]), "miss": int(steps["miss"][k]),
                     "decide": int(steps["decide"][k]), "gain": int(steps["gain"][k]),
                     "integrator_code": steps["integrator_code"][k] / 256, "dac_code": int(steps["dac_code"][k])})
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4f}" if isinstance(value, float) else value for key, value in row.items()})


# corners whose held operating point has failed once; later runs there settle in a transient at once
OPERATING_POINT_FAILED = set()
# the calibration pair runs at once, and at ff each run's failing operating point cost about 2.5 CPU minutes
OPERATING_POINT_LOCK = threading.Lock()


def held_state(corner, folder, band, code, gain, filters):
    with OPERATING_POINT_LOCK:
        if corner.name not in OPERATING_POINT_FAILED:
            try:
                spice.run(operating_point_deck(corner, band, code, gain, filters), "operating_point", folder)
                return initial_conditions(folder / "operating_point.txt")
            except spice.SimulationError as error:
                OPERATING_POINT_FAILED.add(corner.name)
                log(f"{folder.name}: {error}; the held loop settles in a transient instead")
    spice.run(settle_deck(corner, band, code, gain, filters), "settle", folder)
    return settled_conditions(folder / "settle.raw")


def run_loop(corner, folder, band, code, cycles, step_cycle, gain, filters, freeze, free_run=False,
             freeze_edges=0, check_cycle=None, stop_on_done=None, coarse_s=0.0):
    """One closed-loop transistor run; returns the waveforms and the logic's per-edge trace. A run that is not
    frozen stops once the gain has been at the tracking gain for DONE_CYCLES edges, unless stop_on_done is False.
    With free_run the logic holds inj_en low and the ring runs free in the whole loop. freeze_edges holds the
    integrator for that many reference edges with run high."""
    folder.mkdir(parents=True, exist_ok=True)
    trace = folder / "logic_trace.csv"
    vvp = cosim.compile_logic(folder, {"BAND": band, "CODE": int(round(code * 256)), "GAIN": gain, "P": P, "S": S,
                                       "HOLD_CYCLES": HOLD_CYCLES, "FREEZE": int(freeze), "FREE_RUN": int(free_run),
                                       "DONE_CYCLES": DONE_CYCLES, "FREEZE_EDGES": freeze_edges,
                                       "LIVE_START": 1, "COARSE_PS": int(round(coarse_s * 1e12)),
                                       "COARSE_GAIN": COARSE_GAIN}, trace=trace)
    initial = preset_filters(held_state(corner, folder, band, code, gain, filters), filters)
    for attempt, tolerance in enumerate(TOLERANCES):
        stop = not freeze if stop_on_done is None else stop_on_done
        deck = loop_deck(corner, vvp, initial, cycles, step_cycle, stop, tolerance, check_cycle)
        try:
            cosim.check_log(spice.run(deck, "loop", folder, timeout=3 * 3600))
            break
        except spice.SimulationError:
            log_path = folder / "loop.log"
            stopped = log_path.is_file() and "timestep too small" in log_path.read_text().lower()
            if not stopped or attempt == len(TOLERANCES) - 1:
                raise
            (folder / "loop.log").rename(folder / f"loop_stopped{attempt}.log")
            log(f"{folder.name}: the transient stopped on its time step at reltol {tolerance['reltol']:g}, "
                f"running again at {TOLERANCES[attempt + 1]['reltol']:g}")
    return spice.read_wrdata(folder / "waves.txt"), read_trace(trace)


def zero_crossing(one, other):
    """Code where the line through two (code, error) points crosses zero error; the error must fall with code,
    since a higher code runs the ring faster and its edge earlier."""
    (code_a, error_a), (code_b, error_b) = sorted([one, other])
    values = [code_a, error_a, code_b, error_b]
    if not all(np.isfinite(values)):
        raise measure.MeasurementError(f"non-finite calibration point in {values}")
    if code_b == code_a:
        raise measure.MeasurementError(f"both calibration points lie at code {code_a}")
    slope = (error_b - error_a) / (code_b - code_a)
    if slope >= 0:
        raise measure.MeasurementError(f"calibration error does not fall with code: {error_a:g} at {code_a:g}, "
                                       f"{error_b:g} at {code_b:g}")
    return code_a - error_a / slope


def trial_error(corner, folder, band, index, trial_code, filters):
    """Mean injected-edge error of a frozen run at a trial code, and its settled filter nodes."""
    waves, steps = run_loop(corner, folder / f"calibration{index}", band, trial_code, CALIBRATION_CYCLES,
                            STEP_CYCLE, TRACKING_GAIN, filters, True)
    start = edge_time(CALIBRATION_CYCLES - 4)
    edges, errors = measure.edge_errors(waves["time"], waves["v(xmdll.ref_g)"], waves["v(xmdll.fb)"],
                                        corner.vdd / 2, start=start)
    margins = measure.select_margins(waves["time"], waves["v(xmdll.sel)"], waves["v(xmdll.ref_g)"],
                                     corner.vdd / 2, edges, window=1 / TARGET_HZ)
    misses = steps["miss"][steps["time_ps"] * 1e-12 > start]
    log(f"calibration at code {trial_code:.3f}: errors {np.round(errors * 1e12, 2).tolist()} ps, select margins "
        f"{np.round(margins * 1e12, 1).tolist()} ps, {int(misses.sum())} misses")
    if not np.all(margins > 0) or misses.any():
        raise SelectTimed(f"the select opened after the reference at code {trial_code:.3f}, so the "
                          "injected-edge error is not a measure")
    late = waves["time"] >= start
    settled = {name: float(np.mean(waves[f"v(xmdll.{name})"][late])) for name in ("vn", "vp")}
    log(f"calibration at code {trial_code:.3f}: error {np.mean(errors) * 1e12:.2f} ps")
    return float(np.mean(errors)), settled


def first_trial(corner, folder, band, index, trial_code, runs):
    """A first trial from the free ring's filter nodes at its code; None when the select timed it."""
    if trial_code > CODE_SPAN[1]:
        raise spice.SimulationError(f"calibration code {trial_code} lies past the top of the band")
    runs[trial_code] = ring_at(corner, band, trial_code, folder / "blocks")
    free_filters = {name: runs[trial_code][name] for name in ("vn", "vp")}
    try:
        return trial_error(corner, folder, band, index, trial_code, free_filters)
    except SelectTimed as error:
        log(f"{error}")
        return None


def early(result):
    return result is not None and result[0] <= -CALIBRATION_MARGIN_S


def calibrate(corner, folder, band, code, runs, gain):
    """Lock code, filter preset and code gain from short runs with the integrator frozen.

    The closed loop does not run at the free ring's frequency at the same code (the injected cycle differs and
    the filter nodes sit where the running ring pulls them), so the free-running estimate alone misses the lock
    point by a few codes. Two first trials run at once a few codes above the estimate, where the ring must be
    early, and the lock code comes from the line through both. On the slow side, beyond the select margin, the
    select opens after the reference and the ring injects itself, which hides the error. The upper trial must be
    early; if the select timed the lower one, a second trial runs half a code above the lock point that the upper
    one predicts with the free-running slope, and if the upper one is not early it moves up. The runs last long enough for the
    filter nodes to settle, and their settled values give the filter preset.
    """
    upper = int(np.ceil(code)) + CALIBRATION_OFFSET
    lower = upper - PAIR_SPACING
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {trial_code: pool.submit(first_trial, corner, folder, band, index, trial_code, runs)
                   for index, trial_code in ((1, lower), (2, upper))}
        results = {trial_code: future.result() for trial_code, future in futures.items()}
    index = 2
    # the lower trial need not be early: a run that the select did not time measures its error on either side,
    # and a pair whose errors straddle zero brackets the lock code whatever the upper trial's margin
    straddle = results[lower] is not None and results[upper] is not None and results[lower][0] >= 0 > results[upper][0]
    if results[lower] is not None and (early(results[upper]) or straddle):
        points = [(lower, results[lower]), (upper, results[upper])]
    else:
        first, result = upper, results[upper]
        for _ in range(FIRST_TRIAL_ATTEMPTS - 1):
            if early(result):
                break
            log(f"the ring was not early at code {first}; the first trial moves up")
            first += CALIBRATION_OFFSET
            index += 1
            result = first_trial(corner, folder, band, index, first, runs)
        if not early(result):
            raise spice.SimulationError(f"the ring was not early at any first trial up to code {first}")
        step_per_code = gain / REFERENCE_HZ
        second = first + result[0] / step_per_code + SECOND_TRIAL_CODES
        points = [(first, result), (second, trial_error(corner, folder, band, index + 1, second, result[1]))]

    (code_a, (error_a, filters_a)), (code_b, (error_b, filters_b)) = points
    locked_code = zero_crossing((code_a, error_a), (code_b, error_b))
    if not CODE_SPAN[0] <= locked_code <= CODE_SPAN[1]:
        raise spice.SimulationError(f"calibrated lock code {locked_code:.2f} lies outside {CODE_SPAN}")

    # filter preset from the settled runs, since the running ring pulls the filter nodes off their DC values
    fraction = (locked_code - code_a) / (code_b - code_a)
    filters = {name: filters_a[name] + fraction * (filters_b[name] - filters_a[name]) for name in ("vn", "vp")}
    code_gain = -(error_b - error_a) / (code_b - code_a) * REFERENCE_HZ
    log(f"calibrated lock code {locked_code:.3f}, {code_gain * 100:.3f} % per code, vn {filters['vn']:.4f} V, "
        f"vp {filters['vp']:.4f} V")
    return locked_code, filters, code_gain


def summary(rows):
    """Per-cycle log lines, one for each change of gain and the last cycle."""
    lines = []
    for index, row in enumerate(rows):
        if index == 0 or index == len(rows) - 1 or row["gain"] != rows[index - 1]["gain"]:
            lines.append(f"cycle {index + 1}: error {row['error_ps']:.2f} ps, select margin {row['select_margin_ps']:.1f} ps, "
                         f"{'early' if row['early'] else 'late'}{' miss' if row['miss'] else ''}, gain {row['gain']}, "
                         f"code {row['integrator_code']:.3f}, DAC {row['dac_code']}")
    return lines


def cpu_minutes():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (cpu.ru_utime + cpu.ru_stime) / 60


def corrections(rows, threshold=CORRECTION_ERROR_S):
    """For each cycle whose error lies beyond threshold, whether its decision and the integrator's next step
    have the sign that error calls for: an early ring edge must read early and lower the code. A cycle in which
    the logic waits after a coarse step has its decision judged and must leave the code where it was."""
    checked = []
    for row, following in zip(rows, rows[1:]):
        if abs(row["error_ps"]) * 1e-12 <= threshold:
            continue
        ring_early = row["error_ps"] < 0
        step = following["integrator_code"] - row["integrator_code"]
        if row["decide"]:
            moved = step < 0 if ring_early else step > 0
        else:
            moved = step == 0
        checked.append(bool(row["early"]) == ring_early and moved)
    return checked


def block_fits(corner, folder):
    """Band, calibrated lock code, filter preset, code gain and the free ring's gain about the lock code at the
    corner."""
    band, below, above = choose_band(corner, folder / "blocks")
    free_code, runs, gain = fine_sweep(corner, band, folder / "blocks", below, above)
    code, filters, code_gain = calibrate(corner, folder, band, free_code, runs, gain)
    try:
        ring_gain = free_ring_gain(runs, code)
        print(f"free_ring_gain_pct = {ring_gain * 100:.4f}")
    except measure.MeasurementError as error:
        # only the model agreement needs it, and it fails without it
        log(f"no free ring gain: {error}")
        ring_gain = None
    return band, code, filters, code_gain, ring_gain


def free_ring_gain(runs, code):
    """Frequency step a code of the free ring between its runs nearest below and above code, in parts of the
    target. Between two injections the ring runs free, so this is the ring's gain a cycle at the lock point."""
    below = [value for value in runs if value <= code]
    above = [value for value in runs if value > code]
    if not below or not above:
        raise measure.MeasurementError(f"no free ring run on each side of code {code:.3f}: {sorted(runs)}")
    low, high = max(below), min(above)
    frequencies = [runs[low]["frequency"], runs[high]["frequency"]]
    if not np.all(np.isfinite(frequencies)) or frequencies[1] <= frequencies[0]:
        raise measure.MeasurementError(f"free ring frequency {frequencies[0]:g} Hz at code {low} and "
                                       f"{frequencies[1]:g} Hz at code {high} does not rise")
    gain = (frequencies[1] - frequencies[0]) / TARGET_HZ / (high - low)
    log(f"free ring between codes {low} and {high}: {gain * 100:.4f} % per code")
    return gain


def cycle_rows(corner, waves, steps):
    edges, errors = measure.edge_errors(waves["time"], waves["v(xmdll.ref_g)"], waves["v(xmdll.fb)"], corner.vdd / 2,
                                        start=edge_time(STEP_CYCLE) - 0.5 / REFERENCE_HZ)
    margins = measure.select_margins(waves["time"], waves["v(xmdll.sel)"], waves["v(xmdll.ref_g)"], corner.vdd / 2,
                                     edges, window=1 / TARGET_HZ)
    rows = cycle_table(edges, errors, margins, steps)
    if not rows:
        raise measure.MeasurementError("no injected edge in the transistor run")
    return edges, errors, rows


def columns(rows):
    return {key: np.array([row[key] for row in rows], dtype=float) for key in rows[0]}


def locked_figures(corner, waves, start, cycles):
    """Spur, duty and power of the output over whole reference cycles from start."""
    t, level = waves["time"], corner.vdd / 2
    spur = measure.reference_spur_dbc(t, waves["v(clk_out)"], TARGET_HZ, REFERENCE_HZ, start, cycles)
    duties = measure.duty_cycles(t, waves["v(clk_out)"], level, start=start)[: N * cycles]
    power = measure.average_power(t, waves["i(vdd)"], corner.vdd, start, start + cycles / REFERENCE_HZ)
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"duty_min_pct = {duties.min() * 100:.2f}")
    print(f"duty_max_pct = {duties.max() * 100:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


def model_blocks(code, code_gain, fitted):
    """Behavioural ring at the target frequency at the calibrated code, with the calibration's code gain and the
    detector, select and filter figures fitted in the same bench."""
    return loop_behavioural.Blocks(f0=TARGET_HZ, gain=code_gain, center=code, **fitted)


def settling_run(corner, folder, code, code_gain, fitted):
    """The behavioural loop started fast at 1 code per decision with the reference phase step, judged as the
    transistor loop is; returns the verdict."""
    blocks = model_blocks(code, code_gain, fitted)
    start_code = code + START_OFFSET_CODES
    log_rows, waves, edges = loop_behavioural.settling_run(
        folder / "settling", corner.vdd, corner.params["res_factor"], corner.params["cap_factor"], blocks,
        start_code, START_GAIN, HOLD_CYCLES, SETTLING_STEP_CYCLE, PHASE_STEP_S, RELEASE_EDGE + MAX_LOCK_CYCLES)
    loop_behavioural.write_log(folder / "settling_cycles.csv", log_rows)
    injected = edges[[row["edge"] for row in log_rows]]
    margins = measure.select_margins(waves["time"], waves["v(sel)"], waves["v(ref_r)"], corner.vdd / 2,
                                     injected, window=1 / TARGET_HZ)
    errors = np.array([row["error_ps"] for row in log_rows]) * 1e-12
    locked, checks, worst = measure.lock_verdict(
        errors, [int(row["decision"] == "miss") for row in log_rows], margins, [row["gain"] for row in log_rows],
        [row["code"] for row in log_rows], code, [int(row["decision"] == "early") for row in log_rows],
        window=WINDOW_CYCLES, tracking_gain=TRACKING_GAIN)
    log(f"settling run (model): {len(log_rows)} cycles from {start_code:.3f} at gain index {START_GAIN}, first error "
        f"{log_rows[0]['error_ps']:.2f} ps, checks {checks}")
    reached = [row["cycle"] for row in log_rows if row["gain"] == TRACKING_GAIN]
    print(f"model_locked = {int(locked)}")
    print(f"model_worst_error_ps = {worst['worst_error_ps']:.2f}")
    print(f"model_code_offset = {worst['code_offset']:.3f}")
    if reached:
        print(f"model_tracking_cycle = {reached[0]}")
    print(f"model_settle_cycles = {settle_cycles(injected, errors, injected[0])}")
    return locked


def filter_time_constants(corner, folder):
    """Time constants of the DAC filter with its resistor and with the resistor bypassed, the slower of vn and vp."""
    taus = []
    for relock in (0, 1):
        run = folder / f"filter_step{relock}"
        spice.run(filter_step.deck(corner.header, corner.netlist, corner.vdd, relock), "filter_step", run)
        waves = spice.read_wrdata(run / "filter_step.txt")
        taus.append(max(filter_step.time_constant(waves["time"], waves[f"v({node})"], filter_step.STEP_S)
                        for node in filter_step.NODES))
    return taus


def code_step_time_constants(corner, folder, code):
    """Time constants of the bypassed DAC filter for one code up and one code down between the two codes about
    the lock code, the slower of vn and vp, since the step response's decisions move the DAC by one code there
    and an eight-code rise settles at neither."""
    low = int(np.floor(code))
    taus = []
    for first, second in ((low, low + 1), (low + 1, low)):
        run = folder / f"filter_step_{first}_{second}"
        spice.run(filter_step.deck(corner.header, corner.netlist, corner.vdd, 1, first, second), "filter_step", run)
        waves = spice.read_wrdata(run / "filter_step.txt")
        taus.append(max(filter_step.time_constant(waves["time"], waves[f"v({node})"], filter_step.STEP_S)
                        for node in filter_step.NODES))
    rise, fall = taus
    log(f"bypassed filter from code {low} to {low + 1}: {rise * 1e9:.3f} ns, back: {fall * 1e9:.3f} ns")
    print(f"bypass_rise_ns = {rise * 1e9:.4f}")
    print(f"bypass_fall_ns = {fall * 1e9:.4f}")
    return rise, fall


def fitted_blocks(corner, waves, rows, start, taus):
    """The behavioural blocks' detector offset, clock-to-early delay, select delay and filter from the transistor
    run's cycles after start and the filter steps, each less the delay that the model's bridges add."""
    t, level = waves["time"], corner.vdd / 2
    # from a reference period early, so that the first edges after start find the edge that set them off
    late = t >= start - 1 / REFERENCE_HZ
    flip, contradicted = measure.detector_flip([row["error_ps"] * 1e-12 for row in rows], [row["early"] for row in rows])
    clock_to_early = float(np.median(measure.output_delays(t[late], waves["v(xmdll.ref_g)"][late],
                                                           waves["v(early)"][late], level, 0.5 / REFERENCE_HZ)))
    references = np.array([row["reference_edge_ns"] for row in rows]) * 1e-9
    select_delay = float(np.median(measure.opening_delays(t, waves["v(xmdll.fb)"], waves["v(xmdll.sel)"], level,
                                                          references, 1 / TARGET_HZ)))
    filter_s, bypass_s = taus
    capacitance = loop_behavioural.Blocks().capacitance * corner.params["cap_factor"]
    fitted = {"detector_offset": flip,
              "detector_delay": clock_to_early - loop_behavioural.DECISION_OVERHEAD,
              "divider_delay": select_delay - loop_behavioural.SELECT_OVERHEAD,
              "resistance": filter_s / capacitance / corner.params["res_factor"],
              "bypass": bypass_s / capacitance}
    if min(fitted["detector_delay"], fitted["divider_delay"]) <= 0:
        raise measure.MeasurementError(f"clock to early {clock_to_early * 1e12:.1f} ps or select delay "
                                       f"{select_delay * 1e12:.1f} ps lies within the model's bridge delays")
    log(f"fitted blocks: detector flip {flip * 1e12:.2f} ps ({contradicted} decisions contradict it), clock to early "
        f"{clock_to_early * 1e12:.1f} ps, select delay {select_delay * 1e12:.1f} ps, filter {filter_s * 1e9:.3f} ns, "
        f"bypassed {bypass_s * 1e9:.3f} ns")
    print(f"detector_flip_ps = {flip * 1e12:.2f}")
    print(f"clock_to_early_ps = {clock_to_early * 1e12:.1f}")
    print(f"select_delay_ps = {select_delay * 1e12:.1f}")
    print(f"filter_ns = {filter_s * 1e9:.3f}")
    print(f"bypass_ns = {bypass_s * 1e9:.3f}")
    return fitted


def return_map(rows):
    """Return-map slope from the cycles that follow the reference step, the stepped cycle first, about the mean
    error of the cycles in lock before it."""
    window = rows[SEEK_CYCLES: SEEK_CYCLES + IN_LOCK_CYCLES]
    stepped = rows[SEEK_CYCLES + IN_LOCK_CYCLES: SEEK_CYCLES + IN_LOCK_CYCLES + RETURN_MAP_CYCLES]
    if len(window) != IN_LOCK_CYCLES or len(stepped) != RETURN_MAP_CYCLES:
        raise measure.MeasurementError(f"the return map needs {IN_LOCK_CYCLES + RETURN_MAP_CYCLES} cycles after the "
                                       f"seek, not {len(window) + len(stepped)}")
    settled = float(np.mean([row["error_ps"] for row in window])) * 1e-12
    errors = np.array([row["error_ps"] for row in stepped]) * 1e-12
    slope = measure.return_map_slope(errors, settled)
    log(f"return map: errors {np.round(errors * 1e12, 2).tolist()} ps after the step, settled {settled * 1e12:.2f} ps, "
        f"slope {slope:.3f} ({'within' if abs(slope) <= 0.5 else 'outside'} the plan's 0.5)")
    print(f"return_map_slope = {slope:.3f}")
    return slope


def agreement_tuning(corner, code, cycle_gain):
    """Tuning rows of the model's ring for the agreement run: every band on a line through the target at the lock
    code with the ring's gain a cycle; a row 20 degrees hotter gives no drift, as the run holds its temperature."""
    def frequency(value):
        return TARGET_HZ / 1e9 * np.exp(cycle_gain * (value - code))
    low = int(min(max(np.floor(code) - 3, 1), parameters.TOP_CODE - 2))
    high = int(min(max(np.ceil(code) + 3, low + 1), parameters.TOP_CODE - 1))
    rows = [(band, value, corner.temp, frequency(value)) for band in range(parameters.BANDS)
            for value in (0, low, high, parameters.TOP_CODE)]
    return rows + [(band, low, corner.temp + 20, frequency(low)) for band in range(parameters.BANDS)]


def agreement_include(corner, folder, code, cycle_gain, fitted, taus, select_margin):
    """The model's include from this run's figures; the detector's aperture is left at zero, since the run
    measures none, and the wake count only lets the model's filter settle before its ring starts."""
    settings = {"temperature": corner.temp}
    tuning = parameters.Tuning(agreement_tuning(corner, code, cycle_gain), corner.temp)
    figures = {"filter_ps": taus[0] * 1e12, "bypass_ps": taus[1] * 1e12, "wake_cycles": MODEL_WAKE_CYCLES,
               "detector_offset_ps": fitted["detector_offset"] * 1e12,
               "detector_delay_ps": (fitted["detector_delay"] + loop_behavioural.DECISION_OVERHEAD) * 1e12,
               "detector_aperture_ps": 0.0, "select_margin_ps": select_margin * 1e12}
    folder.mkdir(parents=True, exist_ok=True)
    text = parameters.include_text(corner.name, settings, tuning, figures,
                                   "the loop bench's own run: lock code, free ring's gain, fitted detector, delays "
                                   "and filter")
    (folder / "liemdll_parameters.svh").write_text(text)
    return folder


def model_agreement(corner, folder, band, code, cycle_gain, rows, fitted, taus, slope, code_steps):
    """Per-cycle change of the injected-edge error of the loop model against the transistors, from the code that
    the transistors held before the check step, over the cycles from the stepped one. The model's ring runs at
    the target at the calibrated lock code with the free ring's gain a cycle, restarts from the reference with
    the return map's slope of its own error, and its bypassed filter takes the one-code rise and fall of
    code_steps."""
    start = SEEK_CYCLES + IN_LOCK_CYCLES
    window = rows[SEEK_CYCLES: start]
    select_margin = float(np.median([row["select_margin_ps"] + row["error_ps"] for row in window])) * 1e-12
    step_response_rows(rows)
    rise, fall = code_steps
    include = agreement_include(corner, folder / "model_agreement", code, cycle_gain, fitted, (taus[0], rise),
                                select_margin)
    error_pct, transistor_rows, model_rows = agreement_error_pct(include, band, rows, slope, code, bypass_fall=fall)
    log(f"step response, transistors: errors {[round(row['error_ps'], 2) for row in transistor_rows]} ps, codes "
        f"{[round(row['integrator_code'], 3) for row in transistor_rows]}")
    log(f"step response, model: errors {[round(row['error_ps'], 2) for row in model_rows]} ps, codes "
        f"{[round(row['code'], 3) for row in model_rows]}")
    print(f"model_error_pct = {error_pct:.2f}")
    return error_pct


def step_response_rows(rows):
    """The transistors' cycle before the check step and the STEP_RESPONSE_CYCLES from the stepped one, which
    must hold the COARSE_DECISIONS at one code a decision."""
    start = SEEK_CYCLES + IN_LOCK_CYCLES
    stepped = rows[start: start + STEP_RESPONSE_CYCLES]
    if len(stepped) != STEP_RESPONSE_CYCLES:
        raise measure.MeasurementError(f"the step response has {len(stepped)} cycles, not {STEP_RESPONSE_CYCLES}")
    coarse = sum(1 for row in stepped if row["gain"] == COARSE_GAIN and row["decide"])
    if coarse < COARSE_DECISIONS:
        raise measure.MeasurementError(f"the transistors took {coarse} decisions at one code after the step, "
                                       f"not {COARSE_DECISIONS}")
    return rows[start - 1: start + STEP_RESPONSE_CYCLES]


def agreement_error_pct(include, band, rows, slope, lock_code, gain_scale=1.0, bypass_fall=0.0):
    """model_error_pct of the model built with the include in folder include against the transistors' live
    cycles rows, with the ring's gain scaled by gain_scale about lock_code and a falling code settling bypassed
    at bypass_fall (the include's bypassed time constant when 0), and the two runs' rows from the cycle before
    the check step."""
    transistor_rows = step_response_rows(rows)
    model_rows = model_step_run(include, band, transistor_rows[1]["integrator_code"], slope, gain_scale,
                                lock_code, bypass_fall)
    transistor_errors = [row["error_ps"] * 1e-12 for row in transistor_rows]
    model_errors = [row["error_ps"] * 1e-12 for row in model_rows]
    error_pct = measure.step_response_error_pct(transistor_errors[1:], model_errors[1:], transistor_errors[0],
                                                model_errors[0])
    return error_pct, transistor_rows, model_rows


def model_step_run(include, band, start_code, slope, gain_scale, gain_center, bypass_fall=0.0):
    """The model's rows from the cycle before its check step to the last of the step response: in lock at the
    tracking gain from start_code, then the step, then one code a decision from the cycle the transistors take
    it. include is the folder of its liemdll_parameters.svh, and the model builds and runs there. The ring's gain
    is scaled by gain_scale about the code gain_center, and a falling code settles bypassed at bypass_fall
    seconds, or at the include's bypassed time constant when 0."""
    include = Path(include)
    step_cycle = MODEL_LEAD_CYCLES + 1
    bench = {"BAND": band, "CODE": int(round(start_code * 256)), "GAIN": TRACKING_GAIN, "P": P, "S": S,
             "STEP_PS": f"{CHECK_STEP_S * 1e12:.6g}", "STEP_CYCLE": step_cycle,
             "CYCLES": MODEL_LEAD_CYCLES + STEP_RESPONSE_CYCLES, "RETURN_SLOPE": f"{slope:.6g}",
             "GAIN_SCALE": f"{gain_scale:.6g}", "GAIN_CENTER": f"{gain_center:.6g}",
             "BYPASS_FALL_TIME": f"{bypass_fall * 1e12:.6g}",
             "FORCE_GAIN": COARSE_GAIN, "FORCE_CYCLE": step_cycle + 1}
    try:
        binary = lock.build("model_lock_tb", [*lock.logic_sources(), lock.MODEL, lock.BENCH], include, bench,
                            include / "build", includes=[lock.BENCH_INCLUDES])
        text = lock.simulate(binary)
        (include / "model_step.log").write_text(text)
        model_rows, check_failures = lock.read_cycles(text)
    except lock.BenchError as error:
        raise measure.MeasurementError(f"the model's step run failed: {error}") from error
    if check_failures:
        raise measure.MeasurementError(f"the model's step run failed {check_failures} of its checks")
    by_cycle = {int(row["cycle"]): row for row in model_rows}
    wanted = range(step_cycle - 1, step_cycle + STEP_RESPONSE_CYCLES)
    if any(cycle not in by_cycle for cycle in wanted):
        raise measure.MeasurementError(f"the model's step run printed cycles {sorted(by_cycle)}, not "
                                       f"{step_cycle - 1} to {step_cycle + STEP_RESPONSE_CYCLES - 1}")
    return [by_cycle[cycle] for cycle in wanted]


CYCLE_COLUMNS = ["reference_edge_ns", "error_ps", "select_margin_ps", "early", "miss", "decide", "gain",
                 "integrator_code", "dac_code"]
WHOLE_COLUMNS = {"early", "miss", "decide", "gain", "dac_code"}
RECORD_FIGURES = ["band", "temperature_c", "lock_code", "code_gain_pct", "return_map_slope", "detector_flip_ps",
                  "clock_to_early_ps", "select_margin_ps", "filter_ns", "bypass_ns", "free_ring_code_below",
                  "free_ring_ghz_below", "free_ring_code_above", "free_ring_ghz_above", "bypass_rise_ns",
                  "bypass_fall_ns"]


def data_lines(path):
    """Lines of a recorded table; leading lines that start with # name its run."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"missing recorded table {path}")
    lines = path.read_text().splitlines()
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    return lines


def read_cycle_table(path):
    """A transistor run's loop_cycles.csv, the frozen cycles first. The select margin of a cycle before the ring's
    restart is nan, and every other value must be a number."""
    rows = list(csv.DictReader(data_lines(path)))
    if len(rows) != FROZEN_CYCLES + TRANSISTOR_CYCLES:
        raise measure.MeasurementError(f"{path} holds {len(rows)} cycles, not {FROZEN_CYCLES + TRANSISTOR_CYCLES}")
    table = []
    for index, row in enumerate(rows):
        if any(row.get(name) in (None, "") for name in CYCLE_COLUMNS) or None in row:
            raise measure.MeasurementError(f"{path}: cycle {index + 1} lacks a column or has one too many")
        try:
            values = {name: float(row[name]) for name in CYCLE_COLUMNS}
        except ValueError as error:
            raise measure.MeasurementError(f"{path}: garbled cycle {index + 1}: {error}") from error
        live = index >= FROZEN_CYCLES
        if not all(np.isfinite(value) for name, value in values.items() if live or name != "select_margin_ps"):
            raise measure.MeasurementError(f"{path}: non-finite value in cycle {index + 1}")
        table.append({name: int(value) if name in WHOLE_COLUMNS else value for name, value in values.items()})
    return table


def read_record_figures(path):
    """The figures of a recorded loop bench run that its model step run took, by name."""
    rows = list(csv.DictReader(data_lines(path)))
    figures = {}
    for row in rows:
        try:
            figures[row["figure"]] = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise measure.MeasurementError(f"{path}: garbled figure line {row}") from error
    missing = [name for name in RECORD_FIGURES if name not in figures]
    if missing:
        raise measure.MeasurementError(f"{path} lacks " + ", ".join(missing))
    if not all(np.isfinite(figures[name]) for name in RECORD_FIGURES):
        raise measure.MeasurementError(f"{path}: non-finite figure")
    return figures


def recorded_free_ring_gain(figures):
    """The free ring's gain about the lock code from the two free ring runs of a recorded loop bench run."""
    runs = {figures[f"free_ring_code_{side}"]: {"frequency": figures[f"free_ring_ghz_{side}"] * 1e9}
            for side in ("below", "above")}
    return free_ring_gain(runs, figures["lock_code"])


def recorded_agreement(corner_name, figures, all_rows, folder, cycle_gain, gain_scale=1.0, code_steps=False):
    """model_error_pct of the model against a recorded transistor run, from the figures that its model step run
    took and its cycles, with the ring's gain a cycle cycle_gain scaled by gain_scale about the lock code. With
    code_steps the bypassed filter takes the recorded one-code rise and fall, else the recorded eight-code rise
    both ways."""
    corner = SimpleNamespace(name=corner_name, temp=figures["temperature_c"])
    fitted = {"detector_offset": figures["detector_flip_ps"] * 1e-12,
              "detector_delay": figures["clock_to_early_ps"] * 1e-12 - loop_behavioural.DECISION_OVERHEAD}
    rise, fall = ((figures["bypass_rise_ns"] * 1e-9, figures["bypass_fall_ns"] * 1e-9) if code_steps
                  else (figures["bypass_ns"] * 1e-9, 0.0))
    include = agreement_include(corner, Path(folder), figures["lock_code"], cycle_gain, fitted,
                                (figures["filter_ns"] * 1e-9, rise), figures["select_margin_ps"] * 1e-12)
    error_pct, _, _ = agreement_error_pct(include, int(figures["band"]), all_rows[FROZEN_CYCLES:],
                                          figures["return_map_slope"], figures["lock_code"], gain_scale, fall)
    return error_pct


def transistor_run(corner, folder, band, code, filters, code_gain):
    """Reference cycles on transistors from the calibrated code and filter preset: the integrator held for
    FROZEN_CYCLES injected cycles while the phase step dies away, SEEK_CYCLES from SEEK_GAIN in which it must find
    the detector's flip and reach the tracking gain, IN_LOCK_CYCLES judged in lock, and the reference CHECK_STEP_S
    later after them. Returns whether the count, the corrections and the cycles in lock were right, the waveforms,
    the live cycles, and the start of the window in lock."""
    check_cycle = STEP_CYCLE + FROZEN_CYCLES + SEEK_CYCLES + IN_LOCK_CYCLES
    # the restart edge and the first framed injection come before the frozen cycles' decisions
    cycles = STEP_CYCLE + FROZEN_CYCLES + TRANSISTOR_CYCLES
    coarse_s = edge_time(check_cycle + 1) + PHASE_STEP_S + CHECK_STEP_S + 0.25 / REFERENCE_HZ
    waves, steps = run_loop(corner, folder / "transistor", band, code, cycles, STEP_CYCLE,
                            SEEK_GAIN, filters, False, freeze_edges=FREEZE_EDGES, check_cycle=check_cycle,
                            stop_on_done=False, coarse_s=coarse_s)
    edges, errors, all_rows = cycle_rows(corner, waves, steps)
    write_table(folder / "loop_cycles.csv", all_rows)
    if len(all_rows) != FROZEN_CYCLES + TRANSISTOR_CYCLES or edges.size < len(all_rows) + 1:
        raise measure.MeasurementError(f"the transistor run gave {len(all_rows)} injected cycles, not "
                                       f"{FROZEN_CYCLES + TRANSISTOR_CYCLES}")
    # at one code a decision the logic waits a cycle after each step, so the check ends with the cycles before it
    live = [row["decide"] for row in all_rows]
    held = FROZEN_CYCLES + SEEK_CYCLES + IN_LOCK_CYCLES + 1
    if any(live[:FROZEN_CYCLES]) or not all(live[FROZEN_CYCLES: held]):
        raise measure.MeasurementError(f"the integrator ran at cycles {[i + 1 for i, on in enumerate(live) if on]}, "
                                       f"not at every cycle from {FROZEN_CYCLES + 1} to {held}")
    rows = all_rows[FROZEN_CYCLES:]
    edges = edges[FROZEN_CYCLES: FROZEN_CYCLES + TRANSISTOR_CYCLES + 1]
    log(f"frozen cycles: errors {[round(float(row['error_ps']), 2) for row in all_rows[:FROZEN_CYCLES]]} ps")
    for index, row in enumerate(rows):
        log(f"cycle {index + 1}: error {row['error_ps']:.2f} ps, select margin {row['select_margin_ps']:.1f} ps, "
            f"{'early' if row['early'] else 'late'}{' miss' if row['miss'] else ''}, gain {row['gain']}, "
            f"code {row['integrator_code']:.4f}, DAC {row['dac_code']}")

    counts = measure.cycle_counts(waves["time"], waves["v(clk_out)"], corner.vdd / 2, edges)
    checked = corrections(rows)
    window = rows[SEEK_CYCLES: SEEK_CYCLES + IN_LOCK_CYCLES]
    column = columns(window)
    # the loop settles where the detector flips, which lies on the calibration's line at the fitted flip
    try:
        flip, _ = measure.detector_flip([row["error_ps"] * 1e-12 for row in rows], [row["early"] for row in rows])
        flip_code = code - flip * REFERENCE_HZ / code_gain
        log(f"lock code at the detector's flip of {flip * 1e12:.2f} ps: {flip_code:.3f}")
        print(f"flip_code = {flip_code:.3f}")
    except measure.MeasurementError as error:
        # a one-sided run fails the decision check whatever code it is judged against
        log(f"no flip for the code check, which falls back on the calibrated code: {error}")
        flip_code = code
    in_lock, checks, worst = measure.lock_verdict(
        column["error_ps"] * 1e-12, column["miss"], column["select_margin_ps"] * 1e-12, column["gain"],
        column["integrator_code"], flip_code, column["early"], window=IN_LOCK_CYCLES, tracking_gain=TRACKING_GAIN)
    reached = [index + 1 for index, row in enumerate(rows) if row["gain"] == TRACKING_GAIN]
    log(f"transistor run: ring cycles between injections {counts.tolist()}, corrections {[bool(c) for c in checked]}, "
        f"checks over cycles {SEEK_CYCLES + 1} to {SEEK_CYCLES + IN_LOCK_CYCLES}: {checks}")
    right = bool(np.all(counts == N)) and bool(checked) and all(checked) and in_lock
    print(f"count_errors = {int(np.sum(counts != N))}")
    print(f"right_corrections = {sum(checked)}")
    print(f"wrong_corrections = {len(checked) - sum(checked)}")
    if reached:
        print(f"tracking_cycle = {reached[0]}")
    print(f"worst_error_ps = {worst['worst_error_ps']:.2f}")
    print(f"select_margin_ps = {worst['select_margin_ps']:.2f}")
    print(f"code_offset = {worst['code_offset']:.3f}")
    print(f"early_decisions = {worst['early_decisions']}")
    slope = return_map(rows)
    return right, waves, rows, edges[SEEK_CYCLES], slope


def two_run_form(corner, folder):
    with ThreadPoolExecutor(max_workers=1) as pool:
        taus = pool.submit(filter_time_constants, corner, folder / "blocks")
        band, code, filters, code_gain, ring_gain = block_fits(corner, folder)
        taus = taus.result()
    print(f"preset_code = {code:.3f}")
    right, waves, rows, start, slope = transistor_run(corner, folder, band, code, filters, code_gain)
    try:
        fitted = fitted_blocks(corner, waves, rows, edge_time(STEP_CYCLE + FROZEN_CYCLES), taus)
    except measure.MeasurementError as error:
        # a one-sided run brackets no flip, and the transistor verdict has failed already
        log(f"no settling run: {error}")
        print("locked = 0")
        return
    model_locked = settling_run(corner, folder, code, code_gain, fitted)
    locked = model_locked and right
    print(f"locked = {int(locked)}")
    if locked:
        locked_figures(corner, waves, start, IN_LOCK_CYCLES)
    try:
        if ring_gain is None:
            raise measure.MeasurementError("the free ring's gain about the lock code is missing")
        code_steps = code_step_time_constants(corner, folder / "blocks", code)
        model_agreement(corner, folder, band, code, ring_gain, rows, fitted, taus, slope, code_steps)
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"no model agreement: {error}")


def full_run(corner, folder):
    """The whole transistor loop, started fast at 1 code per decision with a reference phase step."""
    band, code, filters, _, _ = block_fits(corner, folder)
    start_code = code + START_OFFSET_CODES
    waves, steps = run_loop(corner, folder / "lock", band, start_code, RELEASE_EDGE + MAX_LOCK_CYCLES, STEP_CYCLE,
                            START_GAIN, filters, False)
    edges, errors, rows = cycle_rows(corner, waves, steps)
    write_table(folder / "loop_cycles.csv", rows)
    for line in summary(rows):
        log(line)
    log(f"lock run: {len(rows)} cycles, preset {start_code:.3f} at gain index {START_GAIN}, "
        f"first error {rows[0]['error_ps']:.2f} ps")
    if abs(rows[0]["error_ps"]) < START_ERROR_S * 1e12:
        log(f"the first injected edge was only {rows[0]['error_ps']:.2f} ps off the reference")

    # lock over the last cycles
    column = columns(rows)
    locked, checks, worst = measure.lock_verdict(column["error_ps"] * 1e-12, column["miss"],
                                                 column["select_margin_ps"] * 1e-12, column["gain"],
                                                 column["integrator_code"], code, column["early"],
                                                 window=WINDOW_CYCLES,
                                                 tracking_gain=TRACKING_GAIN)
    log(f"lock checks over the last {WINDOW_CYCLES} cycles: {checks}")
    reached = np.nonzero(column["gain"] == TRACKING_GAIN)[0]
    settle = settle_cycles(edges[: len(rows)], errors[: len(rows)], edge_time(STEP_CYCLE))

    print(f"locked = {int(locked)}")
    if locked:
        locked_figures(corner, waves, edges[len(rows) - SPUR_CYCLES - 1], SPUR_CYCLES)
    else:
        log("not locked: " + ", ".join(name for name, passed in checks.items() if not passed))
    print(f"worst_error_ps = {worst['worst_error_ps']:.2f}")
    print(f"select_margin_ps = {worst['select_margin_ps']:.2f}")
    print(f"code_offset = {worst['code_offset']:.3f}")
    if reached.size:
        print(f"tracking_cycle = {reached[0] + 1}")
    print(f"lock_cycles = {len(rows)}")
    print(f"settle_cycles = {settle}")
    print(f"final_code = {column['integrator_code'][-1]:.3f}")
    print(f"preset_code = {code:.3f}")


# the whole transistor loop takes 55 to 100 CPU minutes a corner, over the 30 after which the two runs serve in
# its place; LOOP_FORM=full runs it
FORMS = {"two-run": two_run_form, "full": full_run}


def main():
    started = time.time()
    form = os.environ.get("LOOP_FORM", "two-run")
    if form not in FORMS:
        raise spice.SimulationError(f"unknown LOOP_FORM {form!r}, not one of {', '.join(FORMS)}")
    corner = spice.corner_from_environment()
    log(f"loop bench at {corner.name}: {corner.vdd} V, {corner.temp} C, {form} form")
    FORMS[form](corner, corner.workdir)
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    log(f"wall time {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        log(f"loop bench failed: {error}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(1)
