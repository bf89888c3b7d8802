import math
import re

import numpy as np

from benches import dac, standby
from model import filter_step, parameters
from sim import measure, spice

CODE_BITS = 7
REFERENCE_PERIOD_S = 4e-9
START_S = 0.5e-9
STANDBY_CYCLES = 1
WAKE_CYCLES = standby.WAKE_CYCLES
LOGIC_SOURCE_OHMS = 500
LOGIC_EDGE_S = 20e-12
WAKE_MAX_STEP_S = 10e-12
# the quarter code of the standby bench
QUARTER_CODE = 0.25
WAKE_NODES = ("vn", "vp")
POINT_NODES = ("vn", "vp", "nbias")


def dac_law(corner, folder):
    """DAC current into the pmos diode at every code, from a DC sweep of bias and DAC alone."""
    return checked_currents(dac.run_table(corner, folder)["current"])


def checked_currents(currents):
    currents = np.asarray(currents, dtype=float)
    parameters.dac_units(currents)
    if np.any(np.diff(currents) <= 0):
        code = int(np.argmin(np.diff(currents)))
        raise measure.MeasurementError(f"the DAC current falls from code {code} to code {code + 1}")
    return currents


def bypass_time(nodes):
    """The bypassed filter's time constant in seconds: the slower of vn and vp, which the model's one filter
    takes."""
    if set(nodes) != set(filter_step.NODES):
        raise measure.MeasurementError(f"the filter step gave {sorted(nodes)}, not {list(filter_step.NODES)}")
    for node, value in nodes.items():
        if not (isinstance(value, float) and math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"a time constant of {value!r} on {node}")
    return max(nodes.values())


def bypass(corner, folder):
    """Time constant of the step from code 60 to 68 with the filter resistor bypassed, and each node's."""
    nodes = filter_step.measure(corner.header, corner.netlist, folder, corner.vdd, relocks=(1,))[1]
    return bypass_time(nodes), nodes


def code_levels(corner, code):
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        lines.append(f"Vlogic_code{bit} logic_code{bit} 0 {(code >> bit & 1) * corner.vdd:g}")
        lines.append(f"Rlogic_code{bit} logic_code{bit} code{bit} {LOGIC_SOURCE_OHMS}")
    return lines


def circuit_lines(corner, code):
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    return [
        spice.header_lines(corner),
        f"Vdd vdd 0 {corner.vdd:g}",
        *code_levels(corner, code),
        "Xbias vdd 0 sleep nbias bias",
        f"Xidac vdd 0 sleep relock nbias {codes} vn vp idac",
        "Cnbias nbias 0 {wire_cap*cap_factor}",
        "Cvn vn 0 {wire_cap*cap_factor}",
        "Cvp vp 0 {wire_cap*cap_factor}",
        # idle decoder and switch nodes float in standby; 10 Gohm draws 70 pA at vdd against the 1 uA keeper
        ".options rshunt=1e10",
    ]


def point_deck(corner, code):
    """Operating points of the woken bias and DAC, relock high, at code and at code + 1."""
    if not 0 <= code < 2 ** CODE_BITS - 1:
        raise ValueError(f"code {code} has no code above it")
    show = "print " + " ".join(f"v({node})" for node in POINT_NODES)
    alters = [f"alter vlogic_code{bit} dc = {(code + 1 >> bit & 1) * corner.vdd:g}" for bit in range(CODE_BITS)]
    return "\n".join([
        f"woken bias and DAC at code {code}",
        *circuit_lines(corner, code),
        f"Vsleep sleep 0 0",
        f"Vrelock relock 0 {corner.vdd:g}",
        ".control",
        "op", "echo point at_code", show,
        *alters, "op", "echo point next_code", show,
        ".endc",
        ".end",
    ]) + "\n"


def wake_time():
    return START_S + STANDBY_CYCLES * REFERENCE_PERIOD_S


def wake_deck(corner, code):
    """Standby, then sleep falling and relock rising through the logic's source resistance, as the logic wakes
    the bias and DAC."""
    wake = wake_time()
    stop = wake + WAKE_CYCLES * REFERENCE_PERIOD_S + 0.1e-9
    lines = [f"wake of bias, DAC and filter at code {code}", *circuit_lines(corner, code)]
    for name, before in (("sleep", corner.vdd), ("relock", 0.0)):
        after = corner.vdd - before
        lines.append(f"Vlogic_{name} logic_{name} 0 PWL(0 {before:g} {wake:.6e} {before:g} "
                     f"{wake + LOGIC_EDGE_S:.6e} {after:g})")
        lines.append(f"Rlogic_{name} logic_{name} {name} {LOGIC_SOURCE_OHMS}")
    lines += [
        ".options method=gear",
        f".tran 1p {stop:.6e} 0 {WAKE_MAX_STEP_S:g}",
        ".control",
        "run",
        "wrdata wake.txt " + " ".join(f"v({node})" for node in POINT_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_points(text):
    """vn, vp and nbias printed after each 'point NAME' line of an operating-point log."""
    points = {}
    current = None
    for line in text.splitlines():
        hit = re.match(r"^\s*point (\w+)\s*$", line)
        if hit:
            current = points.setdefault(hit.group(1), {})
            continue
        hit = re.match(r"^\s*v\((\w+)\)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if hit and current is not None:
            current[hit.group(1)] = float(hit.group(2))
    for name in ("at_code", "next_code"):
        if name not in points or set(points[name]) != set(POINT_NODES):
            raise spice.SimulationError(f"operating point {name} was not printed whole: {points.get(name)}")
        if not all(math.isfinite(value) for value in points[name].values()):
            raise spice.SimulationError(f"operating point {name} is not finite: {points[name]}")
    return points


def code_bands(at_code, next_code, quarter=QUARTER_CODE):
    """Settling bands of vn and vp, a quarter of their own code step, as the standby bench judges them."""
    step_vn = next_code["vn"] - at_code["vn"]
    step_vp = next_code["vp"] - at_code["vp"]
    if not (step_vn > 0 and step_vp < 0):
        raise measure.MeasurementError(f"a code step moved vn by {step_vn:g} V and vp by {step_vp:g} V")
    return {"vn": quarter * step_vn, "vp": quarter * -step_vp}


def wake_counts(waves, wake, final, bands, period=REFERENCE_PERIOD_S, cycles=WAKE_CYCLES):
    """Reference cycles from the fall of sleep until the cycle means of vn and vp stay within their bands of the
    woken operating point, for each node."""
    counts = {}
    for node in WAKE_NODES:
        if f"v({node})" not in waves:
            raise measure.MeasurementError(f"the wake run lacks v({node})")
        means = standby.cycle_means(waves["time"], waves[f"v({node})"], wake, period, cycles)
        counts[node] = standby.settle_count(means, final[node], bands[node])
    return counts


def wake(corner, folder, code, log):
    """Wake count of bias, DAC and filter alone at code: the later of vn and vp."""
    points = read_points(spice.run(point_deck(corner, code), "wake_points", folder))
    final = points["at_code"]
    bands = code_bands(final, points["next_code"])
    spice.run(wake_deck(corner, code), "wake", folder)
    waves = spice.read_wrdata(folder / "wake.txt")
    for node in POINT_NODES:
        means = standby.cycle_means(waves["time"], waves[f"v({node})"], wake_time(), REFERENCE_PERIOD_S,
                                    WAKE_CYCLES)
        log(f"wake {node} cycle means from the fall of sleep, mV from final: "
            + " ".join(f"{(value - final[node]) * 1e3:+.3f}" for value in means))
    counts = wake_counts(waves, wake_time(), final, bands)
    log(f"wake at code {code}: " + ", ".join(f"{node} {counts[node]} cycles within {bands[node] * 1e6:.1f} uV"
                                           for node in WAKE_NODES) + " (schematic, bias, DAC and filter alone)")
    return max(counts.values()), counts
