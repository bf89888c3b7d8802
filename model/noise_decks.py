import re
from pathlib import Path

import numpy as np

from sim import ring, spice

# the DAC's output filter as the idac block has it, so that the starving gates see the impedance of the loop
FILTER_OHMS = 20e3
FILTER_FARADS = 0.8e-12
KICK_HALF_WIDTH = 1e-12
CAPACITANCE_HZ = 1e9
NOISE_PARAMETERS = ("noia", "noib", "noic", "ef", "em")
NOISE_INPUT = "vnoise_input"


class StageMap:
    """The starved stages of the ring, read from its netlist: instance names grouped by the ring node they drive."""

    def __init__(self, path=None):
        text = Path(path or spice.circuit("ring")).read_text()
        self.copies = {}
        for name, out in re.findall(r"^(X\w+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s+starved_inv\s*$",
                                    text, re.M):
            self.copies.setdefault(out, []).append(name.lower())
        if set(self.copies) != {"n2", "fb"}:
            raise spice.SimulationError(f"ring stages drive {sorted(self.copies)}, not n2 and fb")

    def internal(self, out, node, copy=0):
        return f"xring.{self.copies[out][copy]}.{node}"

    def held_nodes(self):
        """Every node that the frozen bias points hold: the three ring nodes and each stage's psupply and nhead."""
        nodes = ["n1", "n2", "fb"]
        for out, copies in self.copies.items():
            nodes += [f"xring.{copy}.{node}" for copy in copies for node in ("psupply", "nhead")]
        return nodes

    def copies_of(self, device):
        """How many times a device stands in the ring: the copy count for a first copy's device, 0 for another
        copy's, 1 outside the stages."""
        for copies in self.copies.values():
            for position, copy in enumerate(copies):
                if f".xring.{copy}." in device:
                    return len(copies) if position == 0 else 0
        return 1


def kick_source(name, node, kicks):
    """Triangular current pulses into node, each carrying its charge; a zero charge still sets the breakpoints."""
    points = ["0 0"]
    for time, charge in kicks:
        peak = charge / KICK_HALF_WIDTH
        points += [f"{time - KICK_HALF_WIDTH:.6e} 0", f"{time:.6e} {peak:.6e}", f"{time + KICK_HALF_WIDTH:.6e} 0"]
    return f"Ikick_{name} vss {node} PWL({' '.join(points)})"


def circuit(band, select=False, reference=None, loads=True):
    """The ring with its reference buffer, and with the loads of its nodes as the tuning deck has them; loads may
    also be "detector" for the two detector buffers alone."""
    selected, deselected = ("{vdd}", "0") if select else ("0", "{vdd}")
    lines = f"""* supplies, split as in the tuning deck
Vvss vss 0 0
Vdd_core vdd_core vss {{vdd}}
Vdd_out vdd_out vss {{vdd}}
Vdd_load vdd_load vss {{vdd}}

* static controls
{ring.level_sources('band', band, 3)}
Vsleep sleep vss 0
Vrelock relock vss 0
Vsel sel vss {selected}
Vselb selb vss {deselected}
{ring.reference_pin(reference)}
Rref_drive ref_drive ref {ring.SOURCE_OHMS}

* reference buffer and ring
Xrefbuf vdd_load vss vn vp ring_sleep relock ref ref_r ref_g refbuf
Xband_ref vss ref_g band2 band1 band0 band_bank
Xring vdd_core vss ref_g sel selb vn vp band2 band1 band0 ring_sleep n1 n2 fb ring

"""
    if loads == "detector":
        lines += """* the detector buffers, the only loads whose devices carry the edges studied here
Xpd_data vdd_load vss fb pd_data pdbuf
Xpd_clock vdd_load vss ref_g pd_clock pdbuf

"""
    elif loads:
        lines += f"""* loads of the ring nodes and mux pins as in the tuning deck; the prescaler behind the clock buffer is left
* out, since it reaches n2 only through the buffer's second stage
Xretime vdd_load vss n1 vss ref_r vss vdd_load retime_sel retime_selb retime_miss retime
Xclkbuf vdd_load vss vss n2 clk clkbuf
Xoutbuf vdd_out vss n2 out outbuf
Cout out vss {ring.OUTPUT_LOAD:.6e}
Xpd_data vdd_load vss fb pd_data pdbuf
Xpd_clock vdd_load vss ref_g pd_clock pdbuf

"""
    wires = ["vn", "vp", "ref", "ref_r", "ref_g", "n1", "n2", "fb"]
    wires += ["pd_data", "pd_clock"] if loads == "detector" else ["clk", "pd_data", "pd_clock"] if loads else []
    return lines + "* wire loads\n" + "\n".join(f"C{node} {node} vss {{wire_cap*cap_factor}}" for node in wires) + "\n"


def transient_deck(corner, band, vn, vp, kicks, stop, step, probes, select=False, reference=None):
    """The ring and its loads in transient, the starving gates held at the operating point's vn and vp through the
    DAC's filter, with charge kicks: kicks maps a node to its (time, charge) list."""
    sources = "\n".join(kick_source(f"k{i}", node, times) for i, (node, times) in enumerate(kicks.items()))
    return f"""ring core with charge kicks at band {band}
{spice.header_lines(corner)}.include {spice.circuit('ring')}

{circuit(band, select, reference)}
* the ring's own sleep holds n2 and fb low in the operating point and falls to start it
Vring_sleep ring_sleep_drive vss PWL(0 {{vdd}} {ring.RELEASE:.3e} {{vdd}} {ring.RELEASE + ring.RELEASE_EDGE:.3e} 0)
Rring_sleep ring_sleep_drive ring_sleep {ring.SOURCE_OHMS}

* starving gates at the operating point, behind the DAC's output filter
Vvn_bias vn_bias vss {vn:.6f}
Rvn_filter vn_bias vn {{{FILTER_OHMS:g}*res_factor}}
Cvn_filter vn vss {{{FILTER_FARADS:g}*cap_factor}}
Vvp_bias vp_bias vss {vp:.6f}
Rvp_filter vp_bias vp {{{FILTER_OHMS:g}*res_factor}}
Cvp_filter vp vdd_core {{{FILTER_FARADS:g}*cap_factor}}

* charge kicks
{sources}

.options method=trap abstol=1e-10 rshunt=1e10
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata waves.txt {' '.join(f'v({node})' for node in probes)}
.endc
.end
"""


def frozen_deck(corner, band, points, sensors=(), capacitance=(), sensitivity=(), frequencies=(1e6, 1e7),
                 select=False, loads=False):
    """Operating points with every held node at its value at one point of the cycle, and at each point:
    .noise of the current into each sensed node, the capacitance of each node in capacitance (ac at
    CAPACITANCE_HZ), and the current into every sensed node for a volt on each node in sensitivity (ac at the lower
    noise frequency). points is a list of {node: voltage} holding the same nodes.

    The loads reach the ring nodes by their gates alone, so they add no current noise into a held node and are
    left out unless capacitance is wanted; without them the operating point of each analysis takes a fifth of
    the time. Dynamic gmin stepping settles every operating point here, so the direct Newton attempt is skipped.
    KLU is not used, since it breaks .noise."""
    held = list(points[0])
    for point in points:
        if list(point) != held:
            raise ValueError("every bias point must hold the same nodes")
    missing = [node for node in [*sensors, *capacitance, *sensitivity] if node not in held]
    if missing:
        raise ValueError(f"nodes {missing} are not held")
    names = {node: re.sub(r"\W", "_", node) for node in held}
    holds = "\n".join(f"Vhold_{names[node]} {node} vss {points[0][node]:.6f}" for node in held)
    senses = "\n".join(f"Hsense_{names[node]} sense_{names[node]} vss Vhold_{names[node]} 1" for node in sensors)
    currents = " ".join(f"i(vhold_{names[node]})" for node in sensors)
    low, high = frequencies
    steps = []
    for index, point in enumerate(points):
        steps += [f"alter vhold_{names[node]} dc = {value:.6f}" for node, value in point.items()]
        for node in sensors:
            steps += [f"noise v(sense_{names[node]}) {NOISE_INPUT} dec 1 {low:g} {high:g} 1",
                      "setplot previous",
                      f"wrdata point{index}_noise_{names[node]}.txt all",
                      "destroy all"]
        for node, frequency, kind in ([(node, CAPACITANCE_HZ, "capacitance") for node in capacitance]
                                      + [(node, low, "sensitivity") for node in sensitivity]):
            written = currents if kind == "sensitivity" else f"i(vhold_{names[node]})"
            steps += [f"alter @vhold_{names[node]}[acmag] = 1",
                      f"ac lin 1 {frequency:g} {frequency:g}",
                      f"wrdata point{index}_{kind}_{names[node]}.txt {written}",
                      "destroy all",
                      f"alter @vhold_{names[node]}[acmag] = 0"]
    deck = f"""frozen bias points of the ring at band {band}
{spice.header_lines(corner)}.include {spice.circuit('ring')}

{circuit(band, select, None, loads)}
Vring_sleep ring_sleep vss 0

* held nodes and the sensed currents, 1 V for each ampere
{holds}
{senses}
{NOISE_INPUT.capitalize()} noise_input vss dc 0 ac 1
Rnoise_input noise_input vss 1e3

.options abstol=1e-10 rshunt=1e10 noopiter
.control
{chr(10).join(steps)}
showmod all : {" ".join(NOISE_PARAMETERS)}
.endc
.end
"""
    return deck, names


def read_ac(path):
    """Complex currents of an ac wrdata file at its one frequency: name to value."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing ac file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape != (1, len(names)) or names[0] != "frequency" or len(names) % 2 != 1:
        raise spice.SimulationError(f"garbled ac file {path}")
    values = {}
    for i in range(1, len(names), 2):
        if names[i] != names[i + 1]:
            raise spice.SimulationError(f"garbled ac file {path}")
        values[names[i]] = complex(data[0, i], data[0, i + 1])
    if not all(np.isfinite(abs(value)) for value in values.values()):
        raise spice.SimulationError(f"non-finite current in {path}")
    return data[0, 0], values


def underscore_prefixes(name):
    """The parts of an onoise_ name before each later underscore, longest first."""
    start = len("onoise_")
    if not name.startswith("onoise_"):
        return []
    return [name[:index] for index in range(len(name) - 1, start, -1) if name[index] == "_"]


def read_noise(path):
    """Per-device noise densities from a wrdata file of a noise1 plot: thermal and flicker spectral density in A^2/Hz
    at each frequency, the white sources summed and the 1/f source apart."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing noise file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or "onoise_spectrum" not in names:
        raise spice.SimulationError(f"garbled noise file {path}")
    if not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"non-finite noise in {path}")
    frequency = data[:, names.index("frequency")]
    # a generator's total is the name that its sources extend: onoise_n.xring.xmux.nnfb1, then _id, _1overf, ...
    # A source belongs to the longest generator that it extends. The names are looked up by their prefixes
    # at each underscore, since a frozen deck's file holds thousands of them.
    outputs = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    generators = {prefix for name in outputs for prefix in underscore_prefixes(name) if prefix in outputs}
    devices = {}
    for name, column in zip(names, data.T):
        owner = next((prefix for prefix in underscore_prefixes(name) if prefix in generators), None)
        if owner is None:
            continue
        owner = owner[len("onoise_"):]
        source = name[len(f"onoise_{owner}_"):]
        entry = devices.setdefault(owner, {"thermal": np.zeros_like(frequency), "flicker": np.zeros_like(frequency)})
        entry["flicker" if source == "1overf" else "thermal"] += column ** 2
    total = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(entry["thermal"] + entry["flicker"] for entry in devices.values())
    if devices and np.any(np.abs(summed - total) > 0.02 * total + 1e-40):
        raise spice.SimulationError(f"device noise in {path} does not add up to the total")
    return frequency, devices


def noise_parameters(log):
    """The noise parameters that showmod printed for every model: model to {parameter: value as text}."""
    values = {}
    for block in re.split(r"\n\s*\n(?=\s*\S+ models)", log):
        models = re.search(r"^\s*model\s+(.+)$", block, re.M)
        if not models:
            continue
        names = models.group(1).split()
        for key in NOISE_PARAMETERS:
            row = re.search(rf"^\s*{key}\s+(.+)$", block, re.M)
            if row and len(row.group(1).split()) == len(names):
                for name, value in zip(names, row.group(1).split()):
                    values.setdefault(name, {})[key] = value
    devices = {model: entry for model, entry in values.items() if re.fullmatch(r"[-+0-9.eE]+", entry.get("noia", ""))}
    if not devices or any(set(entry) != set(NOISE_PARAMETERS) for entry in devices.values()):
        raise spice.SimulationError("the noise parameters were not printed")
    return devices


def bias_deck(corner, code, rate_vn, rate_vp, frequencies):
    """Bias and DAC at the code, with .noise of the ring's timing rate that their noise on vn and vp sets:
    rate_vn and rate_vp are the ring's timing rates for a volt on each (s/s/V), so the noise is correlated
    between the two as the DAC's shared current makes it. The ring's starving gates, a few tens of fF against the
    filter's 0.8 pF, are left out."""
    low, high, per_decade = frequencies
    return f"""bias and DAC noise at code {code}
{spice.header_lines(corner)}
Vvss vss 0 0
Vdd_core vdd_core vss {{vdd}}
{ring.level_sources('code', code, 7)}
Vsleep sleep vss 0
Vrelock relock vss 0
Xbias vdd_core vss sleep nbias bias
Xidac vdd_core vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp idac
Cnbias nbias vss {{wire_cap*cap_factor}}
Cvn vn vss {{wire_cap*cap_factor}}
Cvp vp vss {{wire_cap*cap_factor}}

* the ring's timing rate, seconds per second
Brate rate vss V = {rate_vn:.6e} * v(vn) + {rate_vp:.6e} * v(vp)
{NOISE_INPUT.capitalize()} noise_input vss dc 0 ac 1
Rnoise_input noise_input vss 1e3

.options abstol=1e-10 rshunt=1e10
.control
noise v(rate) {NOISE_INPUT} dec {per_decade} {low:g} {high:g} 1
setplot previous
wrdata rate_noise.txt all
.endc
.end
"""
