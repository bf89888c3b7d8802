import os
import re
import sys

import numpy as np

from sim import spice
from sim.measure import MeasurementError, crossings

# Offset sign: the offset is the time of the n1 edge that the ring itself would make (its fb edge through
# the fb stack, as in every cycle without injection) minus the time of the injected n1 edge (ref_g through
# the reference stack), at the skew where the detector decision flips. A positive offset means the loop
# locks with the ring's own edge behind the reference.

SIGMA_ONE_FIN = 0.025
SAMPLES = 20
MATCHED_CELLS = ("bbpd", "pdbuf", "inj_mux")
METASTABLE_LIMIT = 200e-12

# search windows in source skew, fb minus ref; each ends below 0.05 ps
NOMINAL_SPAN = 4e-12
NOMINAL_STEPS = 8
SAMPLE_SPAN = 24e-12
SAMPLE_STEPS = 10
METASTABLE_SPAN = 2e-12
METASTABLE_STEPS = 18
CLEAR_SKEW = 10e-12

# the loop's output range sets the band ends: band 0, and the slowest band that reaches 3.0 GHz
LOWEST_FREQUENCY = 3.0e9
TOP_BAND = 7
CALIBRATION_HALF_PERIOD = 400e-12
MID_CODE = 64

SOURCE_EDGE = 20e-12
FIRST_EDGE = 60e-12
SELECT_DELAY = 10e-12
DECISION_SETTLE = 100e-12


class Timeline:
    """Source pulses of one run, (rise, width) pairs, with the test edge on each pin at the same time.

    Without a preset both chains get a long first pulse too, the reference one shifted by the same skew,
    so that both pins carry edges of the same history and the window can open on a real n1 rise. With a
    preset the latch starts at the given decision and only the test pulses are driven, so that both
    presets see the same edges."""

    def __init__(self, half_period, skew, settle, select=None, preset=None):
        if preset not in (None, "late", "early"):
            raise ValueError(f"preset must be late, early or None, not {preset!r}")
        self.half_period = half_period
        self.test = FIRST_EDGE + 2.5 * half_period
        self.preset = preset
        if preset is None:
            self.fb_pulses = [(FIRST_EDGE, 1.5 * half_period), (self.test, half_period)]
            self.ref_pulses = [(FIRST_EDGE - skew, 1.5 * half_period), (self.test - skew, half_period)]
        else:
            # the first edge after the operating point is slower, so its pulse is longer
            self.fb_pulses = [(self.test, 1.5 * half_period)]
            self.ref_pulses = [(self.test - skew, 1.5 * half_period)]
        if min(rise for rise, _ in self.ref_pulses) < SOURCE_EDGE:
            raise ValueError(f"skew {skew:g} s moves the first reference edge before the start")
        self.select = select
        self.stop = self.test + max(0.0, -skew) + half_period + settle


def pulse_source(name, node, pulses):
    points = ["0 0"]
    for rise, width in pulses:
        points += [f"{rise:.6e} 0", f"{rise + SOURCE_EDGE:.6e} {{vdd}}",
                   f"{rise + width:.6e} {{vdd}}", f"{rise + width + SOURCE_EDGE:.6e} 0"]
    return f"V{name} {node} 0 PWL({' '.join(points)})"


def deck(corner, band, timeline, bias, offsets=None):
    band2, band1, band0 = (f"{{{(band >> bit) & 1}*vdd}}" for bit in (2, 1, 0))
    if timeline.select is None:
        sel_rise = selb_fall = 2 * timeline.stop
    else:
        sel_rise, selb_fall = timeline.select, timeline.select + 10e-12
    alters = "\n".join(f"alter @{name}[delvtrand]={value:.6e}" for name, value in (offsets or {}).items())
    early = int(timeline.preset == "early")
    latch = f"v(xbbpd.sq)={{{early}*vdd}} v(xbbpd.sqb)={{{1 - early}*vdd}} v(early)={{{early}*vdd}}"
    preset = f".ic {latch}" if timeline.preset is not None else ""
    return f"""detector offset bench
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vband2 band2 0 {band2}
Vband1 band1 0 {band1}
Vband0 band0 0 {band0}

* starving gates held where the DAC puts them at mid code
{bias_lines(bias)}

* ring edges into both mux pins, two starved stages each with their band loads
{pulse_source("fbsource", "fb_source", timeline.fb_pulses)}
{pulse_source("refsource", "ref_source", timeline.ref_pulses)}
Rfb fb_source fb_in {{1e3*res_factor}}
Rref ref_source ref_in {{1e3*res_factor}}
Xfb_first vdd 0 fb_in fb_mid vn vp sleep starved_inv
Xfb_first_band 0 fb_mid band2 band1 band0 band_bank
Xfb_last vdd 0 fb_mid fb vn vp sleep starved_inv
Xfb_band 0 fb band2 band1 band0 band_bank
Xref_first vdd 0 ref_in ref_mid vn vp sleep starved_inv
Xref_first_band 0 ref_mid band2 band1 band0 band_bank
Xref_last vdd 0 ref_mid ref_g vn vp sleep starved_inv
Xref_band 0 ref_g band2 band1 band0 band_bank

* selects open the window after n1 rises before the test edge, selb falling after sel rises
Vselsource sel_source 0 PWL(0 0 {sel_rise:.6e} 0 {sel_rise + SOURCE_EDGE:.6e} {{vdd}})
Vselbsource selb_source 0 PWL(0 {{vdd}} {selb_fall:.6e} {{vdd}} {selb_fall + SOURCE_EDGE:.6e} 0)
Rsel sel_source sel {{1e3*res_factor}}
Rselb selb_source selb {{1e3*res_factor}}

* mux with the next ring stage as its load
Xmux vdd 0 fb ref_g sel selb n1 inj_mux
Xstage2 vdd 0 n1 n2 vn vp sleep starved_inv
Xstage2_band 0 n2 band2 band1 band0 band_bank

* detector
Xpd_reference vdd 0 ref_g pd_clock pdbuf
Xpd_feedback vdd 0 fb pd_data pdbuf
Xbbpd vdd 0 pd_clock pd_data early bbpd

* logic input on early
Nlogic_n early_b early 0 0 nmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-7 pdej=1.08e-7
Nlogic_p early_b early vdd vdd pmos_lvt nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-7 pdej=1.08e-7

* wire loads
Cfb_mid fb_mid 0 {{wire_cap*cap_factor}}
Cref_mid ref_mid 0 {{wire_cap*cap_factor}}
Cfb fb 0 {{wire_cap*cap_factor}}
Cref_g ref_g 0 {{wire_cap*cap_factor}}
Cn1 n1 0 {{wire_cap*cap_factor}}
Cn2 n2 0 {{wire_cap*cap_factor}}
Csel sel 0 {{wire_cap*cap_factor}}
Cselb selb 0 {{wire_cap*cap_factor}}
Cpd_clock pd_clock 0 {{wire_cap*cap_factor}}
Cpd_data pd_data 0 {{wire_cap*cap_factor}}
Cearly early 0 {{wire_cap*cap_factor}}
Cearly_b early_b 0 {{wire_cap*cap_factor}}

* Start the operating point at the idle levels. Without them it needs gmin stepping, which can stop
* on a singular matrix.
.nodeset v(fb_mid)={{vdd}} v(ref_mid)={{vdd}} v(fb)=0 v(ref_g)=0 v(n1)={{vdd}} v(n2)=0 v(pd_clock)=0 v(pd_data)=0
.nodeset v(xbbpd.sod)={{vdd}} v(xbbpd.soc)={{vdd}} v(xbbpd.mod)={{vdd}} v(xbbpd.moc)={{vdd}} v(xbbpd.mq)=0
.nodeset v(xbbpd.mqb)={{vdd}} {latch} v(early_b)={{{1 - early}*vdd}}
{preset}

.control
{alters}
tran 1p {timeline.stop:.6e} 0 1p
wrdata edges.txt v(fb_mid) v(fb) v(ref_g) v(n1) v(pd_clock) v(pd_data) v(early) v(xbbpd.sod) v(xbbpd.soc)
.endc
.end
"""



def bias_deck(corner):
    codes = " ".join(f"code{bit}" for bit in range(6, -1, -1))
    levels = "\n".join(f"Vcode{bit} code{bit} 0 {{{(MID_CODE >> bit) & 1}*vdd}}" for bit in range(6, -1, -1))
    return f"""starving bias at mid code
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 0
{levels}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {codes} vn vp idac
Cnbias nbias 0 {{wire_cap*cap_factor}}
.control
op
print v(vn) v(vp)
.endc
.end
"""


def bias_point(corner, folder):
    """Starving gate voltages that the DAC holds at mid code, from a DC operating point."""
    return bias_values(spice.run(bias_deck(corner), "bias", folder), corner.vdd)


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


def measure_run(waves, timeline, vdd):
    """Decision, injected or natural n1 edge, pin skew and resolution time of the test edge."""
    t = waves["time"]
    middle = vdd / 2
    try:
        fb, ref_g, n1 = waves["v(fb)"], waves["v(ref_g)"], waves["v(n1)"]
        pd_clock, early = waves["v(pd_clock)"], waves["v(early)"]
        data_side, clock_side = waves["v(xbbpd.sod)"], waves["v(xbbpd.soc)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    start = timeline.test - timeline.half_period / 4
    fb_pin = first_crossing(t, fb, middle, "rise", start)
    ref_pin = first_crossing(t, ref_g, middle, "rise", start)
    clock = first_crossing(t, pd_clock, middle, "rise", start)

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
        "resolve_time": resolved,
    }


def ring_half_period(waves, timeline, vdd):
    """Half period of a ring of these stages: the mux delay and two starved stage delays, rise and fall averaged."""
    t = waves["time"]
    middle = vdd / 2
    try:
        fb_mid, fb, n1 = waves["v(fb_mid)"], waves["v(fb)"], waves["v(n1)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    mid_fall = first_crossing(t, fb_mid, middle, "fall", timeline.test)
    fb_rise = first_crossing(t, fb, middle, "rise", mid_fall)
    n1_fall = first_crossing(t, n1, middle, "fall", fb_rise)
    mid_rise = first_crossing(t, fb_mid, middle, "rise", fb_rise)
    fb_fall = first_crossing(t, fb, middle, "fall", mid_rise)
    n1_rise = first_crossing(t, n1, middle, "rise", fb_fall)
    starved = (fb_rise - mid_fall + fb_fall - mid_rise) / 2
    mux = (n1_fall - fb_rise + n1_rise - fb_fall) / 2
    half_period = mux + 2 * starved
    if not 0 < half_period < timeline.half_period:
        raise MeasurementError(f"half period {half_period:g} s does not fit a pulse of {timeline.half_period:g} s")
    return half_period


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
            raise MeasurementError(f"decision is late over the whole window from {low:g}")
    if high_result is None:
        high_result = decide(high)
        if high_result["early"]:
            raise MeasurementError(f"decision is early over the whole window up to {high:g}")
    return low, high, low_result, high_result


def worst_by_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values))])


def mean_plus_three_sigma(values, minimum_count=SAMPLES):
    values = np.abs(np.asarray(values, dtype=float))
    if values.ndim != 1 or values.size < minimum_count or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need at least {minimum_count} finite values")
    return float(values.mean() + 3 * values.std(ddof=1))


def subckt_devices(netlist_text, cell):
    """Device names and fin counts of one subcircuit, in file order."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    devices = []
    for line in body.group(0).splitlines():
        if not re.match(r"^N\w*\s", line, re.IGNORECASE):
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
        if not fins or int(fins.group(1)) < 1:
            raise MeasurementError(f"no whole fin count in {cell}: {line.strip()}")
        devices.append((line.split()[0].lower(), int(fins.group(1))))
    if not devices:
        raise MeasurementError(f"subcircuit {cell} holds no device")
    return devices


def threshold_offsets(devices, seed):
    """delvtrand for each device path, 25 mV over the root of its fin count, drawn in the given order."""
    generator = np.random.default_rng(seed)
    return {path: SIGMA_ONE_FIN / np.sqrt(fins) * generator.standard_normal() for path, fins in devices}


def matched_devices(netlist_text):
    instances = {"bbpd": ["xbbpd"], "pdbuf": ["xpd_reference", "xpd_feedback"], "inj_mux": ["xmux"]}
    devices = []
    for cell in MATCHED_CELLS:
        for name, fins in subckt_devices(netlist_text, cell):
            for instance in instances[cell]:
                devices.append((f"n.{instance}.{name}", fins))
    return devices


class Bench:
    def __init__(self, corner, log):
        self.corner = corner
        self.log = log
        self.runs = 0
        self.folder = corner.workdir / "mismatch"
        self.bias = bias_point(corner, self.folder)
        print(f"starving bias vn {self.bias['vn']:.4f} V vp {self.bias['vp']:.4f} V", file=log)
        self.half_periods = {}

    def slow_end(self):
        """The slowest band whose ring reaches the lowest output frequency at mid code, searched from band 1 up."""
        band = 0
        while band < TOP_BAND and 1 / (2 * self.half_period(band + 1)) >= LOWEST_FREQUENCY:
            band += 1
        return band

    def half_period(self, band):
        """The ring's half period at this band and the mid code, from one closed run with long pulses."""
        if band not in self.half_periods:
            timeline = Timeline(CALIBRATION_HALF_PERIOD, 0.0, CALIBRATION_HALF_PERIOD)
            spice.run(deck(self.corner, band, timeline, self.bias), "detector", self.folder)
            self.runs += 1
            waves = spice.read_wrdata(self.folder / "edges.txt")
            self.half_periods[band] = ring_half_period(waves, timeline, self.corner.vdd)
            print(f"band {band}: ring half period {self.half_periods[band] * 1e12:.1f} ps", file=self.log)
        return self.half_periods[band]

    def run(self, band, skew, offsets=None, settle=DECISION_SETTLE, select=None, preset=None):
        timeline = Timeline(self.half_period(band), skew, settle, select, preset)
        spice.run(deck(self.corner, band, timeline, self.bias, offsets), "detector", self.folder)
        self.runs += 1
        result = measure_run(spice.read_wrdata(self.folder / "edges.txt"), timeline, self.corner.vdd)
        if preset is not None and result["preset"] != (preset == "early"):
            raise MeasurementError(f"the preset left early at {result['preset']}")
        print(f"{band} {'closed' if select is None else 'window'} skew {skew * 1e12:+.4f} ps "
              f"early {int(result['early'])} n1 fall {result['n1_fall'] * 1e12:.4f} ps "
              f"pin skew {result['pin_skew'] * 1e12:+.4f} ps", file=self.log)
        return result

    def flip(self, band, span, steps, offsets=None, center=None):
        """Decision flip by bisection around center, or around the skew that aligns the pins in a closed run.

        The closed run gives the n1 edge that the ring makes itself, and the n1 rise before it, on which the
        selects open the window in the runs that follow."""
        closed = self.run(band, center or 0.0, offsets=offsets)
        if closed["n1_rise"] is None:
            raise MeasurementError("n1 did not rise before the test edge")
        if center is None:
            center = -closed["pin_skew"]
        select = closed["n1_rise"] + SELECT_DELAY
        low, high, low_result, high_result = bisect_flip(
            lambda skew: self.run(band, skew, offsets=offsets, select=select), center - span, center + span, steps)
        return {
            "skew": (low + high) / 2,
            "select": select,
            "offset": closed["n1_fall"] - (low_result["n1_fall"] + high_result["n1_fall"]) / 2,
            "pin_skew": (low_result["pin_skew"] + high_result["pin_skew"]) / 2,
            "resolution": high - low,
        }

    def resolution(self, band, center, select, preset):
        """Decision flip after a preset, to a fine step, and the time that early took at the closest skew."""
        low, high, low_result, high_result = bisect_flip(
            lambda skew: self.run(band, skew, settle=METASTABLE_LIMIT, select=select, preset=preset),
            center - METASTABLE_SPAN, center + METASTABLE_SPAN, METASTABLE_STEPS)
        # the decision that differs from the preset is the one that moved early
        resolve_time = (low_result if preset == "late" else high_result)["resolve_time"]
        print(f"{band} preset {preset}: flip within {low * 1e12:+.6f} .. {high * 1e12:+.6f} ps, "
              f"early moved {resolve_time * 1e12:.2f} ps after the clock at the closest skew", file=self.log)
        return high - low, resolve_time


def main():
    corner = spice.corner_from_environment()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    log_path = corner.workdir / "mismatch.log"
    with log_path.open("w", buffering=1) as log:
        bench = Bench(corner, log)
        devices = matched_devices(corner.netlist.read_text())

        # no mismatch, both band ends
        slow_band = bench.slow_end()
        nominal = {}
        for band in (0, slow_band):
            nominal[band] = found = bench.flip(band, NOMINAL_SPAN, NOMINAL_STEPS)
            print(f"band {band}: flip at source skew {found['skew'] * 1e12:+.4f} ps, pin skew "
                  f"{found['pin_skew'] * 1e12:+.4f} ps, offset {found['offset'] * 1e12:+.4f} ps, "
                  f"resolution {found['resolution'] * 1e12:.4f} ps", file=log)
        offset_mean = worst_by_magnitude([found["offset"] for found in nominal.values()])

        # detector timing at band 0
        fast = nominal[0]
        clear = bench.run(0, fast["skew"] - CLEAR_SKEW, select=fast["select"], preset="late")
        if clear["resolve_time"] is None:
            raise MeasurementError("early did not rise for a clearly early ring edge")
        timing = None
        if corner.name == "tt":
            timing = [bench.resolution(0, fast["skew"], fast["select"], preset) for preset in ("late", "early")]

        # Fixed seeds, seed k for sample k, at the slow band end: a threshold offset moves the decision by
        # its size over the pin slope, and the pins are slowest there.
        offsets = []
        for seed in range(SAMPLES):
            sample = bench.flip(slow_band, SAMPLE_SPAN, SAMPLE_STEPS, threshold_offsets(devices, seed),
                                nominal[slow_band]["skew"])
            offsets.append(sample["offset"])
            print(f"sample {seed}: offset {sample['offset'] * 1e12:+.4f} ps", file=log)

    static_phase_error = mean_plus_three_sigma(offsets)
    print(f"offset_mean_ps = {offset_mean * 1e12:.4f}")
    print(f"static_phase_error_ps = {static_phase_error * 1e12:.4f}")
    print(f"clock_to_early_ps = {clear['resolve_time'] * 1e12:.2f}")
    print(f"slow_band = {slow_band}")
    if timing:
        print(f"metastable_window_ps = {max(width for width, _ in timing) * 1e12:.6f}")
        print(f"slowest_resolve_ps = {max(time for _, time in timing) * 1e12:.2f}")
    used = os.times()
    cpu = used.user + used.system + used.children_user + used.children_system
    print(f"mismatch bench: {bench.runs} runs, cpu {cpu:.0f} s, log {log_path}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
