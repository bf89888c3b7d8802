import re
import threading
from concurrent.futures import Future
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sim import ring, spice
from sim.measure import MeasurementError, crossings

# Offset sign: the offset is the phase step that the injection leaves on the ring at the skew where the
# detector decision flips, the ring's own falling n1 edge before tc moves, carried forward at the ring's
# period, less the settled falling n1 edges after the window, all from one run. A positive offset means that
# the injection pulls the ring earlier, so the loop locks with the ring's own edge behind the reference.

METASTABLE_LIMIT = 200e-12
SIMULATORS = 2

# search windows in source skew, fb minus ref
NOMINAL_SPAN = 4e-12
NOMINAL_STEPS = 7
WIDENINGS = 2
METASTABLE_SPAN = 0.5e-12
METASTABLE_STEPS = 12
CLEAR_SKEW = 10e-12

# operating band ends, found as calibration finds them: the slowest band that exceeds the target at the
# trial code, then the lowest code that reaches it
FAST_TARGET = 5.0e9
SLOW_TARGET = 3.0e9
TRIAL_CODE = ring.BAND_TRIAL_CODE
TOP_CODE = 127
TOP_BAND = 7
CODE_STEPS = 4
SETTLE_CYCLES = 2
COUNTED_CYCLES = 3
FIRST_GUESS = 3.0e9
INTERPOLATED_MARGIN = 0.9
FASTER_BAND_MARGIN = 0.7

# Falling n1 edges are numbered from the ring's release. The reference replaces edge TEST_EDGE, which the
# TEST_EDGE-th rising fb edge would make, the select opens on the rising n1 edge before it, and tc rises
# TC_DELAY ring periods after the rising n1 edge before that one and stays high TC_WIDTH periods, as the
# swallow counter's terminal count does. OWN_EDGE comes before tc moves, and SETTLED_EDGES after the retime
# has gone back to its idle state.
TEST_EDGE = 3
OWN_EDGE = 2
SETTLED_EDGES = (6, 7, 8)
TC_DELAY = 0.7
TC_WIDTH = 2.0
# Every window run of a seed at a band end is the same until tc's source moves, so each seed runs the ring's
# start-up once, to RESTART_LEAD before that, and its window runs start there from the node voltages it
# left. The own edge comes from the start-up run.
RESTART_LEAD = 20e-12
RESTART_TOLERANCE = 0.05e-12
STATE_CHUNK = 40

SOURCE_EDGE = 20e-12
DECISION_SETTLE = 120e-12
RING_RELEASE = 10e-12
OUTPUT_LOAD = 20e-15
# At tt a 2 ps maximum step moved the flip's pin skew by up to 0.14 ps against 1 ps over four seeds and took
# about half the time. At 4 ps the detector's decision moved by up to 1.5 ps.
MAX_STEP = 2e-12

DECISION_PROBES = "v(fb) v(ref_g) v(n1) v(pd_clock) v(early) v(xbbpd.sod) v(xbbpd.soc) v(sel) v(selb) v(tc)"

# dynamic nodes of the retime block that only leakage holds at the operating point, set to the idle state
RETIME_IDLE = {"xretime.hold_b": 1, "xretime.hold_y": 1, "xretime.seen_y": 1, "xretime.seen": 0,
               "selb": 1, "sel": 0}


class NoFlipError(MeasurementError):
    def __init__(self, message, above):
        super().__init__(message)
        self.above = above


class Timeline:
    """Times of one run: the ring's test edge at fb, the reference pulse, tc and the stop.

    The ring runs free from its release, and its TEST_EDGE-th rising fb edge is the test edge. The reference
    source gets one pulse after a low that lasts from the operating point, as the 250 MHz reference is low
    for 2 ns before each rising edge. skew is the fb pin time minus the reference pin time that the free run
    predicts. Since the detector is clocked by the reference pin alone, a preset of its latch holds until the
    test edge."""

    def __init__(self, test, reference_delay, half_period, skew, settle, tc=None, preset=None):
        if preset not in (None, "late", "early"):
            raise ValueError(f"preset must be late, early or None, not {preset!r}")
        self.test = test
        self.half_period = half_period
        self.reference = test - skew - reference_delay
        if self.reference < SOURCE_EDGE:
            raise ValueError(f"skew {skew:g} s moves the reference edge before the start")
        self.preset = preset
        self.tc = tc
        self.stop = max(test, test - skew) + settle


def pulse_source(name, node, rise, width):
    return pulse_train_source(name, node, [(rise, width)])


def pulse_train_source(name, node, pulses):
    """A source of pulses (rise, width) with SOURCE_EDGE edges, low between them."""
    points = ["0 0"]
    last = 0.0
    for rise, width in pulses:
        if not (rise > last and width > SOURCE_EDGE):
            raise ValueError(f"pulse at {rise:g} s of {width:g} s overlaps the one before or has no top")
        points += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {{vdd}}", f"{rise + width:.6e} {{vdd}}",
                   f"{rise + width + SOURCE_EDGE:.6e} 0"]
        last = rise + width + SOURCE_EDGE
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def band_sources(band):
    return "\n".join(f"Vband{bit} band{bit} 0 {{{(band >> bit) & 1}*vdd}}" for bit in (2, 1, 0))


def gate_load(name, node, fins):
    """One logic input on a node, an inverter of the given fins with its output wire."""
    area = f"asej={fins * 7.29e-16:.4e} adej={fins * 7.29e-16:.4e} psej={fins * 5.4e-8:.4e} pdej={fins * 5.4e-8:.4e}"
    return (f"N{name}_n {name}_b {node} 0 0 nmos_lvt nfin={fins} {area}\n"
            f"N{name}_p {name}_b {node} vdd vdd pmos_lvt nfin={fins} {area}\n"
            f"C{name}_b {name}_b 0 {{wire_cap*cap_factor}}")


def deck(corner, band, bias, stop, reference=None, tc=None, offsets=None, preset=None, probes=DECISION_PROBES,
         nodeset="", restart=None, state_nodes=(), reference_pulses=None, tc_pulses=None):
    """The ring released from the sleep of its stages at RING_RELEASE, with every load of its nodes and the
    retime block on n1, the reference path from a source with one pulse at the given time (none: held low),
    tc from a source with one pulse (start, width) or held low, and the detector. Times are from the ring's
    start. reference_pulses and tc_pulses, lists of (rise, width), give trains of pulses instead. A deck given a
    restart begins at its time from its node voltages, with the ring already released, and one given state nodes
    writes them to state files at its stop."""
    if reference_pulses is not None or tc_pulses is not None:
        if reference is not None or tc is not None or restart is not None:
            raise ValueError("pulse trains take no single reference or tc pulse and no restart")
        reference_source = "Vrefsource ref_source 0 0" if reference_pulses is None else \
            pulse_train_source("refsource", "ref_source", reference_pulses)
        tc_source = "Vtcsource tc_source 0 0" if tc_pulses is None else \
            pulse_train_source("tcsource", "tc_source", tc_pulses)
    origin = 0.0 if restart is None else restart.time
    if restart is not None:
        if preset is not None:
            raise ValueError("a restarted run takes no preset")
        if reference is not None and reference - origin < SOURCE_EDGE:
            raise ValueError(f"the reference edge at {reference:g} s comes before the restart at {origin:g} s")
        if tc is not None and tc[0] < origin:
            raise ValueError(f"tc moves at {tc[0]:g} s, before the restart at {origin:g} s")
    if not stop > origin:
        raise ValueError(f"the run stops at {stop:g} s, not after its start at {origin:g} s")
    if reference_pulses is None and tc_pulses is None:
        reference_source = "Vrefsource ref_source 0 0" if reference is None else \
            pulse_source("refsource", "ref_source", reference - origin, 2 * RING_RELEASE + stop)
        tc_source = "Vtcsource tc_source 0 0" if tc is None else \
            pulse_source("tcsource", "tc_source", tc[0] - origin, tc[1])
    release = "0" if restart is not None else \
        f"PWL(0 {{vdd}} {RING_RELEASE:.3e} {{vdd}} {RING_RELEASE + SOURCE_EDGE:.3e} 0)"
    alters = "\n".join(f"alter @{name}[delvtrand]={value:.6e}" for name, value in (offsets or {}).items())
    early = int(preset == "early")
    latch = f"v(xbbpd.sq)={{{early}*vdd}} v(xbbpd.sqb)={{{1 - early}*vdd}} v(early)={{{early}*vdd}}"
    if restart is not None:
        levels = [f"v({node})={value:.9g}" for node, value in restart.levels.items()]
        start_levels = "\n".join(".ic " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8))
    else:
        idle = " ".join(f"v({node})={{{level}*vdd}}" for node, level in RETIME_IDLE.items())
        initial = f".ic {idle}" + (f" {latch}" if preset is not None else "")
        idle_levels = (".nodeset v(fb)=0 v(ref_r)=0 v(ref_g)=0 v(n1)={vdd} v(n2)=0 v(pd_clock)=0 v(pd_data)=0\n"
                       ".nodeset v(xbbpd.sod)={vdd} v(xbbpd.soc)={vdd} v(xbbpd.mod)={vdd} v(xbbpd.moc)={vdd} "
                       "v(xbbpd.mq)=0\n"
                       f".nodeset v(xbbpd.mqb)={{vdd}} {latch} v(logic_b)={{{1 - early}*vdd}}")
        start_levels = f"{nodeset or idle_levels}\n{initial}"
    state = "\n".join(f"wrdata state{i // STATE_CHUNK}.txt "
                      + " ".join(f"v({node})" for node in state_nodes[i:i + STATE_CHUNK])
                      for i in range(0, len(state_nodes), STATE_CHUNK))
    return f"""detector offset bench at band {band}
{spice.header_lines(corner)}.include {spice.circuit("ring")}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
{band_sources(band)}

* starving gates held where the DAC puts them at the operating code
{bias_lines(bias)}

* ring stages released from sleep
Vring_sleep ring_sleep_source 0 {release}
Rring_sleep ring_sleep_source ring_sleep {{1e3*res_factor}}

* reference pin through the reference path, the input buffer and the replica stage, and ref_r into the
* logic clock buffer and the retime block
{reference_source}
Rref ref_source ref_in {{1e3*res_factor}}
Xrefbuf vdd 0 vn vp sleep 0 ref_in ref_r ref_g refbuf
Xband_ref 0 ref_g band2 band1 band0 band_bank
{gate_load("ref_r_load", "ref_r", 2)}

* select window from the retime block, armed by tc with injection enabled and out of reset
{tc_source}
Rtc tc_source tc {{1e3*res_factor}}
Vinj_en inj_en 0 {{vdd}}
Vrst rst 0 0
Xretime vdd 0 n1 tc ref_r inj_en rst sel selb miss retime
{gate_load("miss_load", "miss", 2)}

* ring, and the clock buffer and the output buffer on n2
Xring vdd 0 ref_g sel selb vn vp band2 band1 band0 ring_sleep n1 n2 fb ring
Xclkbuf vdd 0 sleep n2 clk clkbuf
Xoutbuf vdd 0 n2 out outbuf
Cout out 0 {OUTPUT_LOAD:.3e}

* detector on both pins, and early into one logic input
Xpd_reference vdd 0 ref_g pd_clock pdbuf
Xpd_feedback vdd 0 fb pd_data pdbuf
Xbbpd vdd 0 pd_clock pd_data early bbpd
{gate_load("logic", "early", 2)}

* wire loads
Cref_r ref_r 0 {{wire_cap*cap_factor}}
Cref_g ref_g 0 {{wire_cap*cap_factor}}
Cn1 n1 0 {{wire_cap*cap_factor}}
Cn2 n2 0 {{wire_cap*cap_factor}}
Cfb fb 0 {{wire_cap*cap_factor}}
Cclk clk 0 {{wire_cap*cap_factor}}
Csel sel 0 {{wire_cap*cap_factor}}
Cselb selb 0 {{wire_cap*cap_factor}}
Ctc tc 0 {{wire_cap*cap_factor}}
Cmiss miss 0 {{wire_cap*cap_factor}}
Cpd_clock pd_clock 0 {{wire_cap*cap_factor}}
Cpd_data pd_data 0 {{wire_cap*cap_factor}}
Cearly early 0 {{wire_cap*cap_factor}}

* Start the operating point at the idle levels, at the free run's initial solution, or at the node voltages of
* the start-up run. The dynamic nodes of the retime block leave the matrix singular without a shunt, and gmin
* and source stepping then fail.
{start_levels}
.options rshunt=1e9

.control
{alters}
tran 1p {stop - origin:.6e} 0 {MAX_STEP:.3e}
wrdata waves.txt {probes}
{state}
.endc
.end
"""


def ring_period(waves, vdd):
    """Period of fb over COUNTED_CYCLES after SETTLE_CYCLES, and its swing. n2 carries the band load and may
    swing little, but the pin must pass 20 % and 80 % of the supply."""
    try:
        t, fb = waves["time"], waves["v(fb)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    rises = crossings(t, fb, vdd / 2, "rise")
    if rises.size < SETTLE_CYCLES + COUNTED_CYCLES + 1:
        raise MeasurementError(f"ring made only {rises.size} rising edges")
    window = rises[SETTLE_CYCLES:SETTLE_CYCLES + COUNTED_CYCLES + 1]
    inside = (t >= window[0]) & (t <= window[-1])
    swing = (float(fb[inside].min()), float(fb[inside].max()))
    if swing[0] > 0.2 * vdd or swing[1] < 0.8 * vdd:
        raise MeasurementError(f"fb swings only from {swing[0]:.3f} to {swing[1]:.3f} V")
    return float((window[-1] - window[0]) / COUNTED_CYCLES), swing


def bias_deck(corner, code):
    codes = " ".join(f"code{bit}" for bit in range(6, -1, -1))
    levels = "\n".join(f"Vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(6, -1, -1))
    return f"""starving bias at code {code}
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 0
{levels}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {codes} vn vp idac
Cnbias nbias 0 {{wire_cap*cap_factor}}
* Idle decoder and switch nodes of the DAC float, and at ff the operating point does not converge without a
* path to ground. 1 Gohm takes about 0.3 nA, a thousandth of a unit, as in the DAC bench.
.options rshunt=1e9
.control
op
print v(vn) v(vp)
.endc
.end
"""


def bias_values(log, vdd):
    values = {}
    for name in ("vn", "vp"):
        hit = re.search(rf"^\s*v\({name}\)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not hit:
            raise MeasurementError(f"v({name}) was not printed")
        values[name] = float(hit.group(1))
    if not (0.1 * vdd < values["vn"] < vdd and 0.0 < values["vp"] < 0.9 * vdd):
        raise MeasurementError(f"starving bias out of range: vn {values['vn']:.3f} V, vp {values['vp']:.3f} V")
    return values


def bias_lines(bias):
    # the DAC's output filter is the source impedance
    return (f"Vvn vn_source 0 {bias['vn']:.6f}\nRvn vn_source vn {{20e3*res_factor}}\n"
            "Cvn vn 0 {0.8e-12*cap_factor}\n"
            f"Vvp vp_source 0 {bias['vp']:.6f}\nRvp vp_source vp {{20e3*res_factor}}\n"
            "Cvp vp vdd {0.8e-12*cap_factor}")


def first_crossing(t, v, level, edge, after):
    """First crossing of level in the given direction after a time."""
    times = crossings(t, v, level, edge)
    times = times[times > after]
    if times.size == 0:
        raise MeasurementError(f"no {edge} crossing of {level:g} V after {after:g} s")
    return times[0]


def level_at(t, v, when):
    t = np.asarray(t, dtype=float)
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"time {when:g} s lies outside the waveform")
    return float(np.interp(when, t, v))


def logic_level(value, vdd):
    """True or False for a settled logic level; a level between 20 % and 80 % of vdd raises."""
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise MeasurementError(f"level {value:.3f} V is not settled")


def rise_slope(t, v, vdd, after):
    """Slope of the first rising edge after a time, from 20 to 80 % of the supply, in V/s."""
    low = first_crossing(t, v, 0.2 * vdd, "rise", after)
    high = first_crossing(t, v, 0.8 * vdd, "rise", low)
    return 0.6 * vdd / (high - low)


def measure_run(waves, timeline, vdd):
    """Decision, injected or natural n1 edge, pin skew, pin slopes and resolution time of the test edge."""
    t = waves["time"]
    middle = vdd / 2
    try:
        fb, ref_g, n1 = waves["v(fb)"], waves["v(ref_g)"], waves["v(n1)"]
        pd_clock, early = waves["v(pd_clock)"], waves["v(early)"]
        data_side, clock_side = waves["v(xbbpd.sod)"], waves["v(xbbpd.soc)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    start = timeline.test - timeline.half_period / 2
    fb_pin = first_crossing(t, fb, middle, "rise", start)
    ref_pin = first_crossing(t, ref_g, middle, "rise", timeline.reference)
    clock = first_crossing(t, pd_clock, middle, "rise", timeline.reference)

    # Both amplifier outputs fall together before the latch splits them, so the decision is the side
    # that first reaches 10 % of the supply. The latch must agree by the end.
    falls = {}
    for decision, side in ((True, data_side), (False, clock_side)):
        times = crossings(t, side, 0.1 * vdd, "fall")
        times = times[times > clock]
        if times.size:
            falls[decision] = times[0]
    if not falls:
        raise MeasurementError("the amplifier did not resolve the test edge")
    decision = min(falls, key=falls.get)
    latched = logic_level(early[-1], vdd)
    if latched != decision:
        raise MeasurementError(f"early ends at {latched} against an amplifier decision of {decision}")

    n1_fall = first_crossing(t, n1, middle, "fall", start)
    n1_rises = crossings(t, n1, middle, "rise")
    n1_rises = n1_rises[n1_rises < n1_fall]

    before = resolved = None
    if timeline.preset is not None:
        before = logic_level(level_at(t, early, clock), vdd)
        if decision != before:
            resolved = first_crossing(t, early, middle, "rise" if decision else "fall", clock) - clock
    return {
        "early": decision,
        "preset": before,
        "n1_fall": n1_fall,
        "n1_rise": n1_rises[-1] if n1_rises.size else None,
        "pin_skew": fb_pin - ref_pin,
        "fb_slope": rise_slope(t, fb, vdd, start),
        "ref_slope": rise_slope(t, ref_g, vdd, timeline.reference),
        "resolve_time": resolved,
    }


def solution_levels(log):
    """Node names and voltages of the initial transient solution that ngspice prints, in its order, without the
    branch currents and device nodes, whose names hold #."""
    table = re.search(r"Initial Transient Solution\s*\n-+\s*\n\s*Node\s+Voltage\s*\n\s*-+\s+-+\s*\n(.*?)\n\s*\n",
                      log, re.DOTALL)
    if not table:
        raise MeasurementError("the log holds no initial transient solution")
    levels = []
    for line in table.group(1).splitlines():
        fields = line.split()
        if len(fields) != 2 or "#" in fields[0]:
            continue
        try:
            levels.append((fields[0], float(fields[1])))
        except ValueError as error:
            raise MeasurementError(f"unreadable node voltage: {line.strip()}") from error
    return levels


def initial_solution(log, skip=()):
    """.nodeset lines from the initial transient solution that ngspice prints, every node but those skipped."""
    levels = [f"v({name})={value:.6g}" for name, value in solution_levels(log) if name not in skip]
    if not levels:
        raise MeasurementError("the initial transient solution lists no node")
    return "\n".join(".nodeset " + " ".join(levels[i:i + 8]) for i in range(0, len(levels), 8))


def state_levels(folder, nodes, stop):
    """Every node's voltage at the stop of a start-up run, from the state files that its deck wrote."""
    if not nodes:
        raise MeasurementError("no node to restart from")
    levels = {}
    for index in range(0, len(nodes), STATE_CHUNK):
        waves = spice.read_wrdata(Path(folder) / f"state{index // STATE_CHUNK}.txt")
        try:
            end = waves["time"][-1]
            for node in nodes[index:index + STATE_CHUNK]:
                levels[node] = float(waves[f"v({node})"][-1])
        except KeyError as error:
            raise MeasurementError(f"the state of the start-up run lacks {error}") from error
        if abs(end - stop) > 1e-15:
            raise MeasurementError(f"the start-up run stopped at {end:g} s, not at {stop:g} s")
    if not all(np.isfinite(value) for value in levels.values()):
        raise MeasurementError("the state of the start-up run holds a non-finite voltage")
    return levels


def ring_falls(t, n1, vdd, before=()):
    """Falling n1 edges after the release, numbered from 1, each ring cycle within half to twice the last. A
    waveform that begins at a restart follows the edges that its start-up run gave before it."""
    before = np.asarray(before, dtype=float)
    if before.size and not before[-1] < t[0]:
        raise MeasurementError("the start-up run's edges reach into the restarted run")
    falls = crossings(t, n1, vdd / 2, "fall")
    falls = np.concatenate([before, falls[falls > RING_RELEASE]])
    if falls.size < max(SETTLED_EDGES):
        raise MeasurementError(f"n1 fell only {falls.size} times, against {max(SETTLED_EDGES)} needed")
    cycles = np.diff(falls)
    if np.any(cycles < 0.5 * cycles[-1]) or np.any(cycles > 2 * cycles[-1]):
        raise MeasurementError("a ring cycle is less than half or more than twice the last: "
                               + ", ".join(f"{cycle * 1e12:.1f}" for cycle in cycles) + " ps")
    # an edge lost or counted twice at the restart shows as a cycle there far from the last
    if before.size and not 0.7 * cycles[-1] < cycles[before.size - 1] < 1.3 * cycles[-1]:
        raise MeasurementError(f"the cycle across the restart lasts {cycles[before.size - 1] * 1e12:.1f} ps, against "
                               f"{cycles[-1] * 1e12:.1f} ps at the end")
    return falls


def restart_shift(falls, restarted, count=max(SETTLED_EDGES)):
    """Largest move of the first count falling n1 edges of the free ring, restarted against in one piece; a
    move beyond RESTART_TOLERANCE raises."""
    falls, restarted = np.asarray(falls, dtype=float), np.asarray(restarted, dtype=float)
    if falls.size < count or restarted.size < count:
        raise MeasurementError(f"the free ring fell {falls.size} times in one piece and {restarted.size} times "
                               f"restarted, against {count} needed")
    moved = float(np.abs(restarted[:count] - falls[:count]).max())
    if not moved <= RESTART_TOLERANCE:
        raise MeasurementError(f"the restart moved the free ring's edges by {moved * 1e12:.4f} ps, against "
                               f"{RESTART_TOLERANCE * 1e12:.2f} ps")
    return moved


def ring_advance(falls, own=OWN_EDGE, settled=SETTLED_EDGES):
    """How much earlier the settled edges come than the own edge carried forward at their period."""
    falls = np.asarray(falls, dtype=float)
    numbers = np.asarray(settled)
    if falls.ndim != 1 or falls.size < numbers.max() or not np.all(np.isfinite(falls)) or np.any(np.diff(falls) <= 0):
        raise MeasurementError(f"need {numbers.max()} rising times of falling n1 edges")
    if not own < numbers.min() or numbers.size < 2:
        raise ValueError("the own edge must come before two or more settled edges")
    times = falls[numbers - 1]
    period = np.polyfit(numbers, times, 1)[0]
    return float(falls[own - 1] + (numbers.mean() - own) * period - times.mean())


def window_times(t, waves, vdd, test_fall, whole=True):
    """Times of the select window around the test edge: selb falls before sel rises, once, after tc rose, and
    before the injected n1 edge; in a whole run sel falls once, after that edge."""
    middle = vdd / 2
    edges = {}
    for name in ("sel", "selb", "tc"):
        try:
            wave = waves[f"v({name})"]
        except KeyError as error:
            raise MeasurementError(f"waveform lacks {error}") from error
        edges[name] = (crossings(t, wave, middle, "rise"), crossings(t, wave, middle, "fall"))
    sel_rises, sel_falls = edges["sel"]
    selb_falls = edges["selb"][1]
    tc_rises = edges["tc"][0]
    if sel_rises.size != 1 or selb_falls.size != 1 or tc_rises.size != 1:
        raise MeasurementError(f"the window opened {sel_rises.size} times (selb fell {selb_falls.size} times, "
                               f"tc rose {tc_rises.size} times), against once")
    opened, led = sel_rises[0], selb_falls[0]
    if not tc_rises[0] < led < opened < test_fall:
        raise MeasurementError(f"tc {tc_rises[0]:g} s, selb fall {led:g} s, sel rise {opened:g} s and the injected "
                               f"edge {test_fall:g} s are out of order")
    closed = None
    if whole:
        if sel_falls.size != 1 or not sel_falls[0] > test_fall:
            raise MeasurementError(f"sel fell {sel_falls.size} times, against once after the injected edge")
        closed = sel_falls[0]
    return {"selb_fall": led, "sel_rise": opened, "sel_fall": closed}


def bisect_flip(decide, low, high, steps):
    """Narrow [low, high] to the skew where the decision turns from early (below) to late (above).

    The ends are simulated only when no midpoint has shown their side, and a decision on the wrong
    side of a midpoint already found raises, as does a window that holds no flip."""
    if steps < 1 or not low < high:
        raise ValueError("need steps of at least 1 and low below high")
    low_result = high_result = None
    for _ in range(steps):
        middle = (low + high) / 2
        result = decide(middle)
        if result["early"]:
            low, low_result = middle, result
        else:
            high, high_result = middle, result
    if low_result is None:
        low_result = decide(low)
        if not low_result["early"]:
            raise NoFlipError(f"decision is late over the whole window from {low:g}", above=False)
    if high_result is None:
        high_result = decide(high)
        if high_result["early"]:
            raise NoFlipError(f"decision is early over the whole window up to {high:g}", above=True)
    return low, high, low_result, high_result


def search_flip(decide, center, span, steps, moves=WIDENINGS, log=None):
    """bisect_flip over [center - span, center + span], moved by its own width toward the flip when it holds none."""
    for move in range(moves + 1):
        try:
            return bisect_flip(decide, center - span, center + span, steps)
        except NoFlipError as error:
            if move == moves:
                raise
            center += 2 * span if error.above else -2 * span
            if log:
                log(f"{error}, window moved to {(center - span) * 1e12:+.2f} .. {(center + span) * 1e12:+.2f} ps")


def frequency_guess(known, band, code):
    """A frequency a little below that of the ring at a band and code, so that a run sized by it holds enough
    cycles: from the codes of the same band on either side, since the frequency rises with the code and
    bends down, else from the slowest of the same or faster bands, else FIRST_GUESS."""
    same = {other: value for (other_band, other), value in known.items() if other_band == band}
    below = [other for other in same if other < code]
    above = [other for other in same if other > code]
    if below and above:
        low, high = max(below), min(above)
        return INTERPOLATED_MARGIN * (same[low] + (same[high] - same[low]) * (code - low) / (high - low))
    faster = [value for (other_band, _), value in known.items() if other_band <= band]
    return FASTER_BAND_MARGIN * min(faster) if faster else FIRST_GUESS


def calibrated_setting(frequency, target):
    """Band and code as calibration finds them from frequency(band, code): the slowest band that runs above
    the target at the trial code (band 0 up to the top code if none does), then the lowest code found at or
    above the target by interpolation between bracketing codes."""
    band, top = None, TRIAL_CODE
    for trial in range(TOP_BAND + 1):
        if frequency(trial, TRIAL_CODE) <= target:
            break
        band = trial
    if band is None:
        band, top = 0, TOP_CODE
        if frequency(band, top) < target:
            raise MeasurementError(f"band 0 at code {top} runs at {frequency(band, top) / 1e9:.3f} GHz, "
                                   f"below {target / 1e9:.2f} GHz")
    low, high = 0, top
    low_frequency, high_frequency = frequency(band, low), frequency(band, high)
    if low_frequency >= high_frequency:
        raise MeasurementError(f"band {band}: the ring does not speed up from code {low} to {high}")
    if low_frequency >= target:
        return band, low
    for _ in range(CODE_STEPS):
        if high - low <= 1:
            break
        guess = low + (target - low_frequency) / (high_frequency - low_frequency) * (high - low)
        code = min(high - 1, max(low + 1, int(round(guess))))
        found = frequency(band, code)
        if found >= target:
            high, high_frequency = code, found
        else:
            low, low_frequency = code, found
    return band, high


@dataclass
class End:
    name: str
    band: int
    code: int
    frequency: float
    bias: dict
    test: float = 0.0
    reference_delay: float = 0.0
    tc: tuple = ()
    stop: float = 0.0
    drift: float = 0.0
    nodeset: str = ""
    restart: float = 0.0
    nodes: list = field(default_factory=list)
    start: object = None

    @property
    def half_period(self):
        return 0.5 / self.frequency


@dataclass
class Restart:
    """Where the window runs of one seed at a band end begin: the time, every node's voltage there, and the
    falling n1 edges before it."""
    time: float
    levels: dict
    falls: np.ndarray


class Bench:
    def __init__(self, corner, log, slots=None, folder=None):
        self.corner = corner
        self.log = log
        self.runs = 0
        self.folder = corner.workdir / "mismatch" if folder is None else Path(folder)
        self.slots = slots or threading.Semaphore(SIMULATORS)
        self.lock = threading.Lock()
        self.biases = {}
        self.frequencies = {}
        self.profile = {}
        self.preset_starts = {}

    def note(self, text):
        with self.lock:
            print(text, file=self.log)

    def simulate(self, text, folder, stage, name="detector"):
        """One ngspice run in its own folder, within the bench's share of simulators; the log and the waves.
        Its CPU time counts to its stage."""
        with self.slots:
            log, seconds = spice.run_counted(text, name, folder)
        with self.lock:
            self.runs += 1
            runs, total = self.profile.get(stage, (0, 0.0))
            self.profile[stage] = (runs + 1, total + seconds)
        return log, spice.read_wrdata(folder / "waves.txt")

    def cached(self, table, key, measure):
        """measure() once for each key, other threads waiting for the first."""
        with self.lock:
            entry, owner = table.get(key), False
            if entry is None:
                entry, owner = table.setdefault(key, Future()), True
        if owner:
            try:
                entry.set_result(measure())
            except BaseException as error:
                entry.set_exception(error)
        return entry.result()

    def bias(self, code):
        """Starving gate voltages that the DAC holds at a code, from a DC operating point."""
        def measure():
            with self.slots:
                log = spice.run(bias_deck(self.corner, code), f"bias_{code}", self.folder / "bias")
            return bias_values(log, self.corner.vdd)
        return self.cached(self.biases, code, measure)

    def frequency(self, band, code):
        """The free-running ring's frequency at a band and code, run long enough for a slow guess."""
        def measure():
            with self.lock:
                known = {key: entry.result() for key, entry in self.frequencies.items()
                         if key != (band, code) and entry.done() and entry.exception() is None}
            guess = frequency_guess(known, band, code)
            for _ in range(3):
                stop = RING_RELEASE + (SETTLE_CYCLES + COUNTED_CYCLES + 1.5) / guess
                _, waves = self.simulate(deck(self.corner, band, self.bias(code), stop, probes="v(fb)"),
                                         self.folder / f"ring_{band}_{code}", "ring frequency")
                rises = crossings(waves["time"], waves["v(fb)"], self.corner.vdd / 2, "rise")
                if rises.size >= SETTLE_CYCLES + COUNTED_CYCLES + 1:
                    break
                guess /= 2
            period, swing = ring_period(waves, self.corner.vdd)
            self.note(f"band {band} code {code}: ring at {1e-9 / period:.4f} GHz, fb from {swing[0]:.3f} to "
                      f"{swing[1]:.3f} V")
            return 1 / period
        return self.cached(self.frequencies, (band, code), measure)

    def operating_point(self, name, target):
        """The band and code at which calibration leaves the ring for a target frequency, and a free run there
        that gives the ring's own edges, the delay of the reference path, tc's timing and the initial solution."""
        band, code = calibrated_setting(self.frequency, target)
        end, log, timeline, falls = self.free_end(name, band, code)
        stop = RING_RELEASE + (max(SETTLED_EDGES) + 1) / self.frequency(band, code)
        vdd = self.corner.vdd
        skip = set(RETIME_IDLE) | {"xbbpd.sq", "xbbpd.sqb", "early"}
        end.nodeset = initial_solution(log, skip)
        end.nodes = [node for node, _ in solution_levels(log)]
        end.restart = end.tc[0] - RESTART_LEAD
        if not RING_RELEASE + SOURCE_EDGE < end.restart < timeline.test - end.half_period:
            raise MeasurementError(f"the restart at {end.restart * 1e12:.1f} ps does not lie between the ring's "
                                   "release and its test edge")
        period = 1 / end.frequency

        # The drift that the phase steps are taken against comes from the free ring restarted as the window
        # runs are, so that whatever the restart does to the ring drops out.
        end.start = self.startup(end, None, self.folder / f"{name}_nominal")
        _, restarted = self.simulate(deck(self.corner, band, end.bias, stop, reference=timeline.reference,
                                          probes="v(n1)", restart=end.start), self.folder / f"{name}_free_restart",
                                     "free run")
        restarted_falls = ring_falls(restarted["time"] + end.restart, restarted["v(n1)"], vdd, end.start.falls)
        moved = restart_shift(falls, restarted_falls)
        continuous = ring_advance(falls)
        end.drift = ring_advance(restarted_falls)
        self.note(f"{name} end: band {band} code {code} at {1e-9 / period:.4f} GHz for a target of "
                  f"{target / 1e9:.2f} GHz, test edge at {end.test * 1e12:.1f} ps, reference path "
                  f"{end.reference_delay * 1e12:.1f} ps, tc source from {end.tc[0] * 1e12:.1f} ps, restart at "
                  f"{end.restart * 1e12:.1f} ps, free-run drift {end.drift * 1e12:+.4f} ps restarted and "
                  f"{continuous * 1e12:+.4f} ps in one run, restart moved the free ring's falling n1 edges by at "
                  f"most {moved * 1e12:.4f} ps")
        return end

    def free_end(self, name, band, code, bias=None):
        """A free run at a band and code, or at the given starving bias, with one reference edge at the ring's
        test edge: the ring's own edges, the delay of the reference path and tc's timing. Returns the end, the
        run's log, its timeline and the ring's falling n1 edges."""
        end = End(name, band, code, self.frequency(band, code), bias or self.bias(code))
        period = 2 * end.half_period
        # long enough for the last settled edge, with half a period to spare
        stop = RING_RELEASE + (max(SETTLED_EDGES) + 1) * period
        test = RING_RELEASE + (TEST_EDGE - 0.5) * period
        timeline = Timeline(test, 0.0, end.half_period, 0.0, DECISION_SETTLE)
        log, waves = self.simulate(deck(self.corner, band, end.bias, stop, reference=timeline.reference),
                                   self.folder / f"{name}_free", "free run")
        t, vdd = waves["time"], self.corner.vdd
        try:
            fb, n1, ref_g = waves["v(fb)"], waves["v(n1)"], waves["v(ref_g)"]
        except KeyError as error:
            raise MeasurementError(f"waveform lacks {error}") from error
        falls = ring_falls(t, n1, vdd)
        fb_rises = crossings(t, fb, vdd / 2, "rise")
        fb_rises = fb_rises[fb_rises > RING_RELEASE]
        n1_rises = crossings(t, n1, vdd / 2, "rise")
        n1_rises = n1_rises[n1_rises > falls[0]]
        if fb_rises.size < TEST_EDGE or n1_rises.size < TEST_EDGE - 1:
            raise MeasurementError(f"the free ring rose only {fb_rises.size} times at fb")
        end.test = float(fb_rises[TEST_EDGE - 1])
        end.reference_delay = float(first_crossing(t, ref_g, vdd / 2, "rise", timeline.reference) - timeline.reference)
        period = float(np.mean(np.diff(falls[OWN_EDGE - 1:])))
        end.frequency = 1 / period
        tc_at = n1_rises[TEST_EDGE - 3] + TC_DELAY * period
        end.tc = (float(tc_at - SOURCE_EDGE / 2), TC_WIDTH * period)
        end.stop = float(falls[max(SETTLED_EDGES) - 1] + period / 2)
        return end, log, timeline, falls

    def startup(self, end, offsets, folder, preset=None):
        """The ring's start-up at a band end with a seed's offsets, to the end's restart time: the falling n1
        edges before it and every node's voltage there. The detector's latch holds a preset until the reference
        edge, so a start-up run may carry one."""
        folder = folder / "startup"
        _, waves = self.simulate(deck(self.corner, end.band, end.bias, end.restart, offsets=offsets, preset=preset,
                                      probes="v(n1)", nodeset=end.nodeset, state_nodes=end.nodes), folder, "start-up")
        try:
            t, n1 = waves["time"], waves["v(n1)"]
        except KeyError as error:
            raise MeasurementError(f"waveform lacks {error}") from error
        falls = crossings(t, n1, self.corner.vdd / 2, "fall")
        falls = falls[falls > RING_RELEASE]
        if falls.size < OWN_EDGE:
            raise MeasurementError(f"n1 fell only {falls.size} times before the restart, against {OWN_EDGE} needed")
        return Restart(end.restart, state_levels(folder, end.nodes, end.restart), falls)

    def run(self, end, skew, folder, offsets=None, settle=DECISION_SETTLE, preset=None, whole=False, restart=None):
        """One window run at a source skew: the decision, the pins, and in a whole run the ring's advance. A run
        given a restart begins there, and its times are counted from the ring's start."""
        timeline = Timeline(end.test, end.reference_delay, end.half_period, skew, settle, end.tc, preset)
        stop = max(timeline.stop, end.stop) if whole else timeline.stop
        stage = "whole" if whole else "preset" if preset is not None else "decision"
        # a restarted run holds the preset of its start-up run
        _, waves = self.simulate(deck(self.corner, end.band, end.bias, stop, timeline.reference, end.tc, offsets,
                                      preset if restart is None else None, nodeset=end.nodeset, restart=restart),
                                 folder, stage)
        before = ()
        if restart is not None:
            waves["time"] = waves["time"] + restart.time
            before = restart.falls
        result = measure_run(waves, timeline, self.corner.vdd)
        if preset is not None and result["preset"] != (preset == "early"):
            raise MeasurementError(f"the preset left early at {result['preset']}")
        t = waves["time"]
        if whole:
            falls = ring_falls(t, waves["v(n1)"], self.corner.vdd, before)
            result["advance"] = ring_advance(falls)
            test_fall = falls[TEST_EDGE - 1]
        else:
            falls = crossings(t, waves["v(n1)"], self.corner.vdd / 2, "fall")
            falls = np.concatenate([before, falls[falls > RING_RELEASE]])
            if falls.size < TEST_EDGE:
                raise MeasurementError(f"n1 fell only {falls.size} times by the decision")
            test_fall = falls[TEST_EDGE - 1]
        result.update(window_times(t, waves, self.corner.vdd, test_fall, whole))
        self.note(f"{end.name} {folder.name} skew {skew * 1e12:+.4f} ps early {int(result['early'])} pin skew "
                  f"{result['pin_skew'] * 1e12:+.4f} ps"
                  + (f" advance {result['advance'] * 1e12:+.4f} ps" if whole else ""))
        return result

    def flip(self, end, span, steps, tag, offsets=None, start=0.0, pin_target=0.0):
        """Decision flip by bisection in short runs, and the phase step that a whole run at its middle leaves.

        The search is placed by one run at the start skew, at the skew that would put the pins of that run at
        the target pin skew, since opening the window moves the ring's own fb edge, and a seed's ring period
        moves it by up to 10 ps at the 3.0 GHz end."""
        folder = self.folder / tag
        restart = end.start if offsets is None else self.startup(end, offsets, folder)
        placed = self.run(end, start, folder, offsets, restart=restart)
        center = start + pin_target - placed["pin_skew"]
        low, high, _, _ = search_flip(lambda skew: self.run(end, skew, folder, offsets, restart=restart), center,
                                      span, steps, log=lambda text: self.note(f"{end.name} {tag}: {text}"))
        whole = self.run(end, (low + high) / 2, folder, offsets, whole=True, restart=restart)
        return {
            "skew": (low + high) / 2,
            "offset": whole["advance"] - end.drift,
            "pin_skew": whole["pin_skew"],
            "pin_slope": min(whole["fb_slope"], whole["ref_slope"]),
            "slopes": (whole["fb_slope"], whole["ref_slope"]),
            "resolution": high - low,
            "window": (whole["selb_fall"], whole["sel_rise"], whole["sel_fall"]),
            "n1_rise": whole["n1_rise"],
        }

    def preset_start(self, end, preset):
        """The start-up run of a band end without mismatch and with the detector's latch preset, once for each."""
        return self.cached(self.preset_starts, (end.name, preset),
                           lambda: self.startup(end, None, self.folder / f"{end.name}_preset_{preset}", preset))

    def resolution(self, end, center, preset):
        """Decision flip after a preset, to a fine step, and the time that early took at the closest skew."""
        folder = self.folder / f"preset_{preset}"
        restart = self.preset_start(end, preset)
        low, high, low_result, high_result = search_flip(
            lambda skew: self.run(end, skew, folder, settle=METASTABLE_LIMIT, preset=preset, restart=restart), center,
            METASTABLE_SPAN, METASTABLE_STEPS, log=lambda text: self.note(f"{end.name} preset {preset}: {text}"))
        # the decision that differs from the preset is the one that moved early
        resolve_time = (low_result if preset == "late" else high_result)["resolve_time"]
        self.note(f"{end.name} preset {preset}: flip within {low * 1e12:+.6f} .. {high * 1e12:+.6f} ps, "
                  f"early moved {resolve_time * 1e12:.2f} ps after the clock at the closest skew")
        return high - low, resolve_time
