import sys
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import noise_decks, phase_noise
from sim import measure, ring, spice
from sim.code_search import refined_code

# the plan's band rule: the slowest band whose ring at the trial code runs above the target
BAND_TRIAL_CODE = ring.BAND_TRIAL_CODE
LOWEST_CODE = 8

# charge kicks: 24 phases over a cycle, two cycles apart, read from one cycle after a kick; 12 phases moved the
# tt estimate by 0.116 ps (doc/notes/signoff-run-time.md)
KICKS = 24
KICK_SPACING = 2
SETTLE_CYCLES = 8
TAIL_CYCLES = 6
# a kick of 1 % of the node's charge swing moves the crossings by up to about 0.6 ps at tt, against a scatter of
# 8 fs between two runs at the 2 ps step (2 fs at 1 ps)
KICK_FRACTION = 0.01
STEP = 2e-12
# flicker is read at the lower frequency and the white noise at the upper, above the 16 MHz pole of the replica's
# gate filters, whose resistor noise reaches an edge only slowly
NOISE_FREQUENCIES = (1e6, 1e9)
LINEARITY_NODE = "n1"


# two simulations at a time, whichever thread starts them
RUNNING = threading.BoundedSemaphore(2)


def log(message):
    print(message, file=sys.stderr, flush=True)


def simulate(deck, name, folder):
    with RUNNING:
        return spice.run(deck, name, folder)


@dataclass
class OperatingPoint:
    band: int
    code: int
    frequency: float
    vn: float
    vp: float
    runs: dict = field(default_factory=dict)


def free_run(corner, folder, band, code, guess):
    """One free-running point of the tuning deck; a guess above the true frequency is retried at the rate seen."""
    try:
        return ring.free_running(corner, band, code, cycles=3, guess=guess, folder=folder)
    except measure.MeasurementError:
        return ring.free_running(corner, band, code, cycles=3, guess=0.6 * guess, folder=folder)


def operating_point(corner, folder, target):
    """Band by the plan's rule, found by bisection, and the code nearest target from the tuning bench's power law of
    the DAC current, on the free-running ring with its real bias, DAC and loads."""
    fast, slow = -1, 8
    trials = {}
    while slow - fast > 1:
        band = (fast + slow) // 2
        trials[band] = free_run(corner, folder, band, BAND_TRIAL_CODE, target)
        log(f"band {band} code {BAND_TRIAL_CODE}: {trials[band]['frequency'] / 1e9:.3f} GHz")
        if trials[band]["frequency"] > target:
            fast = band
        else:
            slow = band
    if fast < 0:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.2f} GHz at code {BAND_TRIAL_CODE}")
    runs = {BAND_TRIAL_CODE: trials[fast],
            LOWEST_CODE: free_run(corner, folder, fast, LOWEST_CODE, 0.7 * target)}
    if runs[LOWEST_CODE]["frequency"] > target:
        raise spice.SimulationError(f"band {fast} runs above {target / 1e9:.2f} GHz at code {LOWEST_CODE}")
    for _ in range(3):
        code = refined_code([(code, run["frequency"]) for code, run in runs.items()], target)
        if code in runs:
            break
        runs[code] = free_run(corner, folder, fast, code, target)
        log(f"band {fast} code {code}: {runs[code]['frequency'] / 1e9:.4f} GHz")
    code = min(runs, key=lambda code: abs(runs[code]["frequency"] - target))
    chosen = runs[code]
    return OperatingPoint(fast, code, chosen["frequency"], chosen["vn"], chosen["vp"], runs)


@dataclass
class Kicks:
    times: np.ndarray
    stop: float
    period: float


def kick_plan(frequency, count=KICKS, spacing=KICK_SPACING):
    """Kick k lands k/count of a period later in the cycle than kick 0, spacing periods after the one before."""
    period = 1 / frequency
    times = SETTLE_CYCLES * period + np.arange(count) * (spacing * period + period / count)
    return Kicks(times, times[-1] + (spacing + TAIL_CYCLES) * period, period)


def ring_crossings(waves, vdd, nodes=("n1", "n2", "fb")):
    return [measure.crossings(waves["time"], waves[f"v({node})"], vdd / 2, edge)
            for node in nodes for edge in ("rise", "fall")]


def transient(corner, folder, point, kicks, probes, charges=None, **options):
    """One transient of the ring core; charges maps kicked nodes to their charge, None for the unkicked run,
    which keeps the kicks' breakpoints at zero charge."""
    nodes = charges or {"n1": 0.0}
    sources = {node: [(time, charge) for time in kicks.times] for node, charge in nodes.items()}
    deck = noise_decks.transient_deck(corner, point.band, point.vn, point.vp, sources, kicks.stop, STEP, probes,
                                      **options)
    simulate(deck, "ring_core", folder)
    return spice.read_wrdata(Path(folder) / "waves.txt")


def node_voltages(waves, nodes, times):
    return [{node: float(np.interp(time, waves["time"], waves[f"v({node})"])) for node in nodes} for time in times]


def capacitances(corner, folder, band, points, nodes, select=False, loads=True):
    """Node capacitance from ac at CAPACITANCE_HZ with every other held node held, the mean over the points."""
    deck, names = noise_decks.frozen_deck(corner, band, points, capacitance=nodes, select=select, loads=loads)
    simulate(deck, "capacitance", folder)
    result = {}
    for node in nodes:
        values = []
        for index in range(len(points)):
            frequency, currents = noise_decks.read_ac(Path(folder) / f"point{index}_capacitance_{names[node]}.txt")
            # the source's current flows from the node into it, so the node's admittance is its negative
            values.append(-currents[f"i(vhold_{names[node]})"].imag / (2 * np.pi * frequency))
        result[node] = float(np.mean(values))
        if result[node] <= 0:
            raise measure.MeasurementError(f"node {node} shows no capacitance")
    return result


@dataclass
class DeviceNoise:
    """Current noise of one device into the held nodes at each bias point: thermal (A^2/Hz) at the upper noise
    frequency, flicker at the lower and at the upper, and the held nodes it reaches."""
    nodes: list
    thermal: np.ndarray
    flicker: np.ndarray
    flicker_high: np.ndarray
    copies: int


def gather_devices(folder, names, count, sensors, copies_of):
    """Every device's noise from the per-point, per-sensor files of a frozen deck.

    A device shows at the held node its current feeds, or at two with the same density when its channel lies
    between them; anything else it reaches is coupling through gate capacitance at the upper frequency. Devices
    whose noise is a millionth of the whole or less are left out, and a device of a repeated copy is counted by
    copies_of (0 to leave it out)."""
    table = {}
    for index in range(count):
        for node in sensors:
            frequency, devices = noise_decks.read_noise(Path(folder) / f"point{index}_noise_{names[node]}.txt")
            for device, entry in devices.items():
                table.setdefault(device, {}).setdefault(node, []).append(
                    (entry["thermal"][-1], entry["flicker"][0], entry["flicker"][-1]))
    arrays = {}
    for device, by_node in table.items():
        if any(len(values) != count for values in by_node.values()):
            raise spice.SimulationError(f"device {device} is missing at some bias points")
        arrays[device] = {node: np.array(values) for node, values in by_node.items()}
    totals = {device: {node: float(np.sum(values[:, :2])) for node, values in by_node.items()}
              for device, by_node in arrays.items()}
    whole = sum(max(by_node.values()) for by_node in totals.values())
    result = {}
    for device, by_node in totals.items():
        copies = copies_of(device)
        ranked = sorted(by_node, key=lambda node: -by_node[node])
        largest = by_node[ranked[0]]
        if copies == 0 or largest <= 1e-6 * whole:
            continue
        shown = ranked[:2] if len(ranked) > 1 and by_node[ranked[1]] > 0.5 * largest else ranked[:1]
        stray = sum(by_node[node] for node in ranked[len(shown):])
        if stray > 0.1 * largest:
            raise measure.MeasurementError(f"{device} reaches held nodes {ranked} in a way not understood")
        values = np.mean([arrays[device][node] for node in shown], axis=0)
        result[device] = DeviceNoise(shown, values[:, 0], values[:, 1], values[:, 2], copies)
    return frequency, result


@dataclass
class RingSensitivity:
    """Edge delay per unit charge (s/C) of each kicked node at the kick phases, and what went into it."""
    phases: np.ndarray
    delay: dict
    charge: dict
    capacitance: dict
    scatter: dict
    linearity: float
    frequency: float


def kicked_nodes(stage):
    return ["n1", "n2", "fb", stage.internal("n2", "psupply"), stage.internal("n2", "nhead"),
            stage.internal("fb", "psupply"), stage.internal("fb", "nhead")]


def ring_analysis(corner, folder, point, pool):
    """Impulse sensitivity of the ring nodes from charge kicks, and the device noise at the kick phases."""
    folder = Path(folder)
    stage = noise_decks.StageMap()
    kicks = kick_plan(point.frequency)
    held = stage.held_nodes()
    nodes = kicked_nodes(stage)
    reference = transient(corner, folder / "reference", point, kicks, held + ["vn", "vp"])

    rises = measure.crossings(reference["time"], reference["v(n2)"], corner.vdd / 2, "rise")
    counted = rises[(rises > kicks.times[0] - 2 * kicks.period) & (rises < kicks.stop - kicks.period)]
    frequency = (counted.size - 1) / (counted[-1] - counted[0])
    log(f"ring core runs at {frequency / 1e9:.4f} GHz against {point.frequency / 1e9:.4f} GHz with its bias and DAC")
    if abs(frequency / point.frequency - 1) > 0.01:
        raise measure.MeasurementError("the ring core runs more than 1 % away from the operating point")
    phases = phase_noise.kick_phases(rises, kicks.times)
    points = node_voltages(reference, held + ["vn", "vp"], kicks.times)

    # the kick charge follows each node's capacitance, so that every node moves by the same share of vdd
    capacitance = capacitances(corner, folder / "capacitance", point.band, [points[0], points[KICKS // 2]], nodes)
    charge = {node: KICK_FRACTION * capacitance[node] * corner.vdd for node in nodes}
    runs = {node: pool.submit(transient, corner, folder / f"kick_{node.replace('.', '_')}", point, kicks,
                              ["n1", "n2", "fb"], {node: charge[node]}) for node in nodes}
    runs["half"] = pool.submit(transient, corner, folder / "kick_half", point, kicks, ["n1", "n2", "fb"],
                               {LINEARITY_NODE: charge[LINEARITY_NODE] / 2})
    deck, names = noise_decks.frozen_deck(corner, point.band, points, sensors=nodes, sensitivity=["vn", "vp"],
                                          frequencies=NOISE_FREQUENCIES)
    noise_log = pool.submit(simulate, deck, "frozen", folder / "frozen")

    crossings = ring_crossings(reference, corner.vdd)
    delay, scatter = {}, {}
    for node in [*nodes, "half"]:
        waves = runs[node].result()
        times, delays = phase_noise.crossing_delays(crossings, ring_crossings(waves, corner.vdd), kicks.period)
        shifts, scatter[node] = phase_noise.kick_shifts(times, delays, kicks.times, kicks.period, tail=TAIL_CYCLES)
        kicked = LINEARITY_NODE if node == "half" else node
        delay[node] = shifts / (charge[kicked] / (2 if node == "half" else 1))
    half = delay.pop("half")
    linearity = phase_noise.charge_ratio(half, delay[LINEARITY_NODE])
    log(f"halving the kick on {LINEARITY_NODE} gives {linearity:.4f} of its shift per unit charge (1 if linear), "
        f"scatter {scatter['half'] * 1e15:.1f} fs against shifts up to {np.max(np.abs(half)) * charge[LINEARITY_NODE] / 2 * 1e15:.0f} fs")

    parameters = noise_decks.noise_parameters(noise_log.result())
    _, devices = gather_devices(folder / "frozen", names, len(points), nodes, stage.copies_of)
    sensitivity = {}
    for source in ("vn", "vp"):
        per_point = [noise_decks.read_ac(folder / "frozen" / f"point{index}_sensitivity_{source}.txt")[1]
                     for index in range(len(points))]
        sensitivity[source] = {node: np.array([currents[f"i(vhold_{names[node]})"].real for currents in per_point])
                               for node in nodes}
    result = RingSensitivity(phases, delay, charge, capacitance, scatter, linearity, frequency)
    return result, devices, sensitivity, parameters, stage


# driven edges of the reference path: the mux held on its reference branch and the reference at a faster rate than
# in the loop, so that one transient holds a kick on every edge; the chain settles well within half a period
DRIVEN_PERIOD = 300e-12
DRIVEN_EDGE = 20e-12
DRIVEN_SETTLE = 4
DRIVEN_SPACING = 5e-12
DRIVEN_BEFORE = 25e-12
DRIVEN_AFTER = 3e-12


@dataclass
class EdgeNode:
    """A node of the reference path: where it is kicked and held, the crossing that times its own transition, and
    the crossing whose shift is read."""
    node: str
    own: tuple
    observed: tuple


def reference_nodes():
    """The injected edge: the reference rising at the pin, ref_g rising and n1 falling through the mux; the
    detector buffer on ref_g rises with it. Internal nodes of the replica are timed by ref_g."""
    injected = ("n1", "fall")
    detector = ("pd_clock", "rise")
    return [EdgeNode("xrefbuf.mid", ("xrefbuf.mid", "fall"), injected),
            EdgeNode("ref_r", ("ref_r", "rise"), injected),
            EdgeNode("xrefbuf.ref_rb", ("xrefbuf.ref_rb", "fall"), injected),
            EdgeNode("ref_g", ("ref_g", "rise"), injected),
            EdgeNode("xrefbuf.psupply_a", ("ref_g", "rise"), injected),
            EdgeNode("xrefbuf.nhead_a", ("ref_g", "rise"), injected),
            EdgeNode("n1", ("n1", "fall"), injected),
            EdgeNode("xpd_clock.mid", ("xpd_clock.mid", "fall"), detector),
            EdgeNode("pd_clock", ("pd_clock", "rise"), detector)]


def replica_copies(device):
    """Devices of the replica's second and third copies stand in for nothing; the first copy counts three times."""
    if device.startswith("n.xrefbuf."):
        suffix = device.rsplit("_", 1)[-1]
        if device.count("_") and suffix in ("b", "c"):
            return 0
        if device.count("_") and suffix == "a":
            return 3
    return 1


def edge_after(waves, node, edge, vdd, starts):
    """First crossing of node in direction edge after each start time."""
    crossings = measure.crossings(waves["time"], waves[f"v({node})"], vdd / 2, edge)
    index = np.searchsorted(crossings, starts)
    if np.any(index >= crossings.size):
        raise measure.MeasurementError(f"{node} has no {edge} crossing after an edge")
    return crossings[index]


@dataclass
class EdgeSensitivity:
    offsets: np.ndarray
    delay: dict
    charge: dict
    scatter: float


def driven_run(corner, folder, point, sources, stop, probes):
    deck = noise_decks.transient_deck(corner, point.band, point.vn, point.vp, sources, stop, STEP, probes,
                                      select=True, reference=(DRIVEN_PERIOD, DRIVEN_EDGE))
    simulate(deck, "driven", folder)
    return spice.read_wrdata(Path(folder) / "waves.txt")


def reference_analysis(corner, folder, point, pool):
    """Edge delay per unit charge on the reference path, the mux and the detector buffer, and their device noise at
    the same points of the edge."""
    folder = Path(folder)
    nodes = reference_nodes()
    edge_start = lambda index: DRIVEN_PERIOD / 4 + index * DRIVEN_PERIOD
    held = [entry.node for entry in nodes] + [f"xrefbuf.{kind}_{copy}" for kind in ("psupply", "nhead")
                                              for copy in "bc"] + ["ref", "vn", "vp"]
    probes = sorted(set(held) | {entry.own[0] for entry in nodes} | {"n1", "pd_clock"})

    # where each node switches, from a run without kicks
    plan = {}
    plain = {"n1": [(edge_start(DRIVEN_SETTLE) - DRIVEN_PERIOD / 2, 0.0)]}
    timing = driven_run(corner, folder / "timing", point, plain, edge_start(DRIVEN_SETTLE + 1), probes)
    start = edge_start(DRIVEN_SETTLE)
    switching = {entry.node: edge_after(timing, *entry.own, corner.vdd, [start])[0] - start for entry in nodes}
    read = {entry.node: edge_after(timing, *entry.observed, corner.vdd, [start])[0] - start for entry in nodes}
    first = min(switching.values()) - DRIVEN_BEFORE
    offsets = first + DRIVEN_SPACING * np.arange(int((max(read.values()) + DRIVEN_AFTER - first)
                                                     / DRIVEN_SPACING) + 1)
    points = node_voltages(timing, held, start + offsets)
    capacitance = capacitances(corner, folder / "capacitance", point.band, points[-1:], [entry.node for entry in nodes],
                               select=True, loads="detector")

    # one kick on each edge, node after node
    schedule, edge = [], DRIVEN_SETTLE
    for entry in nodes:
        # a charge counts from shortly before the node's own transition until the read crossing has passed
        window = (offsets >= switching[entry.node] - DRIVEN_BEFORE) & (offsets <= read[entry.node] + DRIVEN_AFTER)
        for index in np.nonzero(window)[0]:
            schedule.append((entry, index, edge))
            edge += 1
    stop = edge_start(edge + 1)
    charge = {entry.node: KICK_FRACTION * capacitance[entry.node] * corner.vdd for entry in nodes}
    kicks = {entry.node: [(edge_start(edge) + offsets[index], charge[entry.node])
                          for other, index, edge in schedule if other is entry] for entry in nodes}
    silent = {node: [(time, 0.0) for time, _ in times] for node, times in kicks.items()}
    runs = {name: pool.submit(driven_run, corner, folder / name, point, sources, stop, ["n1", "pd_clock"])
            for name, sources in (("reference", silent), ("kicked", kicks))}
    sensors = [entry.node for entry in nodes]
    deck, names = noise_decks.frozen_deck(corner, point.band, points, sensors=sensors, frequencies=NOISE_FREQUENCIES,
                                          select=True, loads="detector")
    noise_log = pool.submit(simulate, deck, "frozen", folder / "frozen")

    delay = {entry.node: np.zeros(offsets.size) for entry in nodes}
    reference, kicked = runs["reference"].result(), runs["kicked"].result()
    scatter = []
    for entry in nodes:
        chosen = [(index, edge) for other, index, edge in schedule if other is entry]
        starts = np.array([edge_start(edge) for _, edge in chosen])
        shift = (edge_after(kicked, *entry.observed, corner.vdd, starts)
                 - edge_after(reference, *entry.observed, corner.vdd, starts))
        delay[entry.node][[index for index, _ in chosen]] = shift / charge[entry.node]
    # a kick on n1 comes after ref_g has switched, so the detector buffer's edge moves by the numerical scatter
    quiet = np.array([edge_start(edge) for other, _, edge in schedule if other.node == "n1"])
    scatter = float(np.max(np.abs(edge_after(kicked, "pd_clock", "rise", corner.vdd, quiet)
                                  - edge_after(reference, "pd_clock", "rise", corner.vdd, quiet))))
    noise_log.result()
    _, devices = gather_devices(folder / "frozen", names, len(points), sensors, replica_copies)
    return EdgeSensitivity(offsets, delay, charge, scatter), devices, nodes
