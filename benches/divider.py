import resource
import sys

import numpy as np

from benches.prescaler import read_waves
from sim import measure, spice

REFERENCE_HZ = 250e6
N_VALUES = range(12, 21)
SPEED_MARGIN = 1.1

# ring settings for the counting runs, as (band, code, N)
RING_CASES = {"top": (0, 127, 19), "bottom": (7, 0, 12)}

# select-path runs, as (target frequency, N); the ring is set to run free just above the target
SELECT_CASES = ((5.0e9, 20), (3.0e9, 12))
SELECT_ABOVE = (1.01, 1.06)
SEARCH_STEPS = 5

SOURCE_OHMS = 200
CONTROL_OHMS = 1000
REFERENCE_EDGE_S = 20e-12
SETTLED_FRACTION = 0.02
RAMP_TOLERANCE = 1e-4

# rshunt of 1 Tohm (under 1 pA per node) helps the operating point of the dynamic gates
TRAN_OPTIONS = ".options method=trap abstol=1e-10 rshunt=1e12"
MAX_STEP = 1e-12

# The divider and the retime block have their own supply, which ramps up in 100 ps from an all-zero operating
# point, because the operating point of their dynamic nodes does not converge reliably; the bias, the DAC and
# its filter start from their operating point.
DIGITAL_SUPPLY = "Vdd_digital vdd_digital vss PWL(0 0 100p {vdd})"


def log(message):
    print(message, file=sys.stderr, flush=True)


def swallow_settings(n):
    """P and S of N = 4P + S with S <= P."""
    p, s = divmod(n, 4)
    if not 12 <= n <= 20 or s > p:
        raise ValueError(f"N = {n} has no setting with S <= P")
    return p, s


def bit_levels(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def static_sources(prefix, value, width):
    return "\n".join(f"V{prefix}{width - 1 - i} {prefix}{width - 1 - i} vss {{{bit}*vdd}}"
                     for i, bit in enumerate(bit_levels(value, width)))


def transient(stop):
    return f"{TRAN_OPTIONS}\n.tran {MAX_STEP / 4:.3e} {stop:.4e} 0 {MAX_STEP:.3e}"


def ratios(marks, edges):
    """Input cycles between consecutive marks, each interval divided by the mean input period inside it.

    marks are the rising edges of tc or div_out, edges the rising edges of the divider's input clock. The latency
    from an input edge to a mark differs by up to the prescaler's merge skew, far less than half a period, so the
    rounded ratio is exact.
    """
    marks = np.asarray(marks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    result = []
    for first, second in zip(marks[:-1], marks[1:]):
        inside = edges[(edges >= first) & (edges <= second)]
        if inside.size < 3:
            raise measure.MeasurementError(f"only {inside.size} input edges between marks at {first:g} s")
        period = (inside[-1] - inside[0]) / (inside.size - 1)
        result.append(int(round((second - first) / period)))
    return result


def case_error(name, n, tc_marks, div_marks, edges, intervals):
    """1 when a case shows fewer than intervals periods of tc or div_out, or any period that is not N."""
    counted = {"tc": ratios(tc_marks, edges), "div_out": ratios(div_marks, edges)}
    short = [signal for signal, values in counted.items() if len(values) < intervals]
    wrong = {signal: values for signal, values in counted.items() if any(v != n for v in values)}
    log(f"{name}: N = {n}, tc {counted['tc']}, div_out {counted['div_out']}")
    if short or wrong:
        log(f"{name}: wrong ratio or too few periods ({short or wrong})")
        return 1
    return 0


def edge_counts(reference_rises, rises):
    """Rising edges in each reference period [r_k, r_k+1)."""
    rises = np.asarray(rises, dtype=float)
    return [int(np.sum((rises >= a) & (rises < b))) for a, b in zip(reference_rises[:-1], reference_rises[1:])]


def low_phase_maximum(t, n1, injected_falls, vdd, ring_period):
    """Highest n1 level in the low phase after each injected edge, before the ring's next rise begins.

    The low phase starts when n1 has settled below 2 % of vdd and ends at the last minimum of n1 before its next
    rising crossing of vdd / 2, where the monotonic rise of the next ring cycle begins; a runt therefore shows
    as a maximum inside it. ring_period bounds the search for that crossing.
    """
    t = np.asarray(t, dtype=float)
    n1 = np.asarray(n1, dtype=float)
    worst = None
    for fall in injected_falls:
        settled = np.nonzero((t > fall) & (n1 < SETTLED_FRACTION * vdd))[0]
        if settled.size == 0 or t[settled[0]] > fall + ring_period / 2:
            raise measure.MeasurementError(f"n1 does not settle low after the edge at {fall:g} s")
        first = settled[0]
        rising = np.nonzero((t > t[first]) & (n1 > vdd / 2))[0]
        if rising.size == 0:
            raise measure.MeasurementError(f"the run ends inside the low phase after {fall:g} s")
        segment = n1[first:rising[0] + 1]
        falling = np.nonzero(np.diff(segment) < -RAMP_TOLERANCE)[0]
        last_minimum = falling[-1] + 1 if falling.size else 0
        level = float(segment[:last_minimum + 1].max())
        worst = level if worst is None else max(worst, level)
    if worst is None:
        raise measure.MeasurementError("no injected edge")
    return worst


def stage_pair_delay(n1_rises, fb_rises, windows):
    """Median delay from a rising n1 to the next rising fb, over ring cycles outside the select windows."""
    delays = []
    for rise in n1_rises:
        if any(start - 1e-12 <= rise <= stop for start, stop in windows):
            continue
        later = fb_rises[fb_rises > rise]
        if later.size:
            delays.append(later[0] - rise)
    if len(delays) < 3:
        raise measure.MeasurementError("fewer than three free ring cycles")
    delays = np.array(delays)
    return float(np.median(delays[delays < 2 * np.median(delays)]))


def select_delays(n1_rises, sel_rises, probe_rises):
    """Worst clock-to-output delay (rising n1 to rising sel) plus refgate delay (rising sel to rising probe)."""
    worst = None
    for sel in sel_rises:
        before = n1_rises[n1_rises < sel]
        after = probe_rises[probe_rises > sel]
        if before.size == 0 or after.size == 0:
            raise measure.MeasurementError(f"select at {sel:g} s has no n1 edge before it or no probe edge after it")
        total = (sel - before[-1]) + (after[0] - sel)
        worst = total if worst is None else max(worst, total)
    if worst is None:
        raise measure.MeasurementError("no select pulse")
    return worst


def ring_block(sel, selb, reference):
    """Bias, DAC and ring, with the loads on n1, n2 and fb that the top level gives them."""
    return f"""Xbias vdd vss sleep nbias bias
Xidac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp idac
Xring vdd vss {reference} {sel} {selb} vn vp band2 band1 band0 sleep n1 n2 fb ring
Xoutbuf vdd vss n2 clk_out outbuf
Cout clk_out vss {{20e-15}}
Xpd_data vdd vss fb pd_data pdbuf
Cnbias nbias vss {{wire_cap*cap_factor}}
Cvn vn vss {{wire_cap*cap_factor}}
Cvp vp vss {{wire_cap*cap_factor}}
Cn1 n1 vss {{wire_cap*cap_factor}}
Cn2 n2 vss {{wire_cap*cap_factor}}
Cfb fb vss {{wire_cap*cap_factor}}
Cpd_data pd_data vss {{wire_cap*cap_factor}}"""


def free_ring_deck(corner, band, code, stop, divider):
    """Ring running free with injection off, as in the band search; n1 carries the retime as its load."""
    if divider is None:
        # only the clock buffer of the divider loads n2; a capacitor of the prescaler's clock input (10 fins and
        # the wire) stands in behind it in these runs, which only choose a band and code
        load = """Xclkbuf_load vdd_digital vss vss n2 load_clock clkbuf
Cload_clock load_clock vss {0.63e-15+wire_cap*cap_factor}"""
        saved = "v(n2)"
    else:
        n, release = divider
        p, s = swallow_settings(n)
        load = f"""{static_sources('p', p, 3)}
{static_sources('s', s, 2)}
Vrst rst_source vss PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)
Rrst rst_source rst {CONTROL_OHMS}
Crst rst vss {{wire_cap*cap_factor}}
Xdivider vdd_digital vss vss n2 p2 p1 p0 s1 s0 rst tc div_out divider
Xretime_tc vdd_digital vss n1 tc vss vss vdd_digital retime_sel retime_selb retime_miss retime
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}"""
        saved = "v(n2) v(tc) v(div_out)"
    retime_load = "" if divider is not None else \
        "Xretime_load vdd_digital vss n1 vss vss vss vdd_digital retime_sel retime_selb retime_miss retime"
    return f"""ring at band {band} code {code}
{spice.header_lines(corner)}.include {spice.circuit('ring')}
.include {spice.circuit('divider')}

Vvss vss 0 0
Vdd vdd vss {{vdd}}
{DIGITAL_SUPPLY}
{static_sources('code', code, 7)}
{static_sources('band', band, 3)}
Vsleep sleep vss 0
Vrelock relock vss 0
Vref_g ref_g vss 0
Vsel sel vss 0

* selb rises after the operating point, which starts the ring from a known state
Vselb selb_source vss PWL(0 0 50p 0 70p {{vdd}})
Rselb selb_source selb {CONTROL_OHMS}
Cselb selb vss {{wire_cap*cap_factor}}

{ring_block('sel', 'selb', 'ref_g')}
{retime_load}
Cretime_sel retime_sel vss {{wire_cap*cap_factor}}
Cretime_selb retime_selb vss {{wire_cap*cap_factor}}
Cretime_miss retime_miss vss {{wire_cap*cap_factor}}
{load}

{transient(stop)}
.control
run
wrdata ring.txt {saved}
.endc
.end
"""


def free_frequency(corner, band, code, guess, folder):
    """Free-running frequency of the ring with its loads, from rising n2 edges 2 to 6; a slow ring gets a longer run."""
    run_folder = folder / f"free_b{band}_c{code}"
    stop = 7.5 / guess + 0.2e-9
    for _ in range(2):
        spice.run(free_ring_deck(corner, band, code, stop, None), "ring", run_folder)
        waves = read_waves(run_folder / "ring.txt")
        rises = measure.crossings(waves["time"], waves["v(n2)"], corner.vdd / 2, "rise")
        if rises.size >= 7:
            frequency = 4 / (rises[6] - rises[2])
            log(f"free ring band {band} code {code}: {frequency / 1e9:.3f} GHz")
            return frequency
        if rises.size >= 3:
            stop = 7.5 * (rises[-1] - rises[1]) / (rises.size - 2) + 0.3e-9
        else:
            stop *= 3
    raise measure.MeasurementError(f"ring at band {band} code {code} made {rises.size} edges by {stop:g} s")


def choose_setting(corner, target, folder):
    """A band and code at which the free ring runs 1 to 6 % above the target, or the slowest one above it.

    The band is the slowest whose code 127 reaches the target, by bisection; the code follows by secant steps.
    """
    low, high = SELECT_ABOVE
    fastest, slowest, memo = 0, 7, {}

    def frequency(band, code):
        if (band, code) not in memo:
            memo[band, code] = free_frequency(corner, band, code, target, folder)
        return memo[band, code]

    if frequency(0, 127) < low * target:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.2f} GHz")
    while slowest - fastest > 1:
        middle = (fastest + slowest) // 2
        if frequency(middle, 127) >= low * target:
            fastest = middle
        else:
            slowest = middle
    band = slowest if frequency(slowest, 127) >= low * target else fastest
    bottom, top = 0, 127
    if frequency(band, 0) >= low * target:
        return band, 0, frequency(band, 0)
    for _ in range(SEARCH_STEPS):
        if top - bottom <= 1 or frequency(band, top) <= high * target:
            break
        f_bottom, f_top = frequency(band, bottom), frequency(band, top)
        wanted = (low + high) / 2 * target
        code = bottom + int(round((wanted - f_bottom) / (f_top - f_bottom) * (top - bottom)))
        code = min(max(code, bottom + 1), top - 1)
        if frequency(band, code) >= low * target:
            top = code
        else:
            bottom = code
    return band, top, frequency(band, top)


def counting_run(corner, name, band, code, n, folder):
    """Divider clocked by the free ring; returns the error flag of the case and the ring frequency."""
    guess = free_frequency(corner, band, code, 5e9 if name == "top" else 2.5e9, folder)
    release = 0.4e-9
    stop = release + (2 * n + 4) / guess
    run_folder = folder / f"ring_{name}"
    spice.run(free_ring_deck(corner, band, code, stop, (n, release)), "ring", run_folder)
    waves = read_waves(run_folder / "ring.txt")
    t, level = waves["time"], corner.vdd / 2
    edges = measure.crossings(t, waves["v(n2)"], level, "rise")
    # marks before the release come from the reset and the supply ramp
    tc = measure.crossings(t, waves["v(tc)"], level, "rise")
    tc = tc[tc > release]
    div = measure.crossings(t, waves["v(div_out)"], level, "rise")
    div = div[div > release]
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    log(f"ring {name} (band {band} code {code}): {frequency / 1e9:.3f} GHz")
    return case_error(f"ring {name}", n, tc, div, edges, 1), frequency


def sweep_deck(corner, frequency, segments, stop):
    """Divider from a driven clock through a source resistance, reset and reprogrammed for each N in turn."""
    sources = {name: [] for name in ("p2", "p1", "p0", "s1", "s0")}
    rst = []
    for start, release, n in segments:
        p, s = swallow_settings(n)
        for name, bit in zip(("p2", "p1", "p0", "s1", "s0"), bit_levels(p, 3) + bit_levels(s, 2)):
            sources[name].append((start, bit))
        rst += [f"{start:.4e} 0", f"{start + 20e-12:.4e} {{vdd}}"] if rst else ["0 {vdd}"]
        rst += [f"{release:.4e} {{vdd}}", f"{release + 20e-12:.4e} 0"]
    lines = []
    for name, steps in sources.items():
        points = []
        for k, (start, bit) in enumerate(steps):
            before = steps[k - 1][1] if k else bit
            points += [f"{start + 30e-12:.4e} {{{before}*vdd}}", f"{start + 50e-12:.4e} {{{bit}*vdd}}"]
        lines.append(f"V{name} {name}_source vss PWL(0 {{{steps[0][1]}*vdd}} {' '.join(points)})")
        lines.append(f"R{name} {name}_source {name} {CONTROL_OHMS}")
        lines.append(f"C{name} {name} vss {{wire_cap*cap_factor}}")
    return f"""divider over N = 12 to 20 at {frequency / 1e9:.3f} GHz
{spice.header_lines(corner)}.include {spice.circuit('divider')}

Vvss vss 0 0
* the supply ramps up from an all-zero operating point, which the dynamic gates reach reliably
Vdd vdd vss PWL(0 0 100p {{vdd}})
* clock: a sine squared by a driver buffer, then a source resistance; the sine has no breakpoints
Vclock clock_sine vss SIN({{vdd/2}} {{vdd/2}} {frequency:.6e} 0 0 -90)
Xdriver vdd vss vss clock_sine clock_driven clkbuf
Rclock clock_driven clk {SOURCE_OHMS}
Cclock_driven clock_driven vss {{wire_cap*cap_factor}}
Cclk clk vss {{wire_cap*cap_factor}}
{chr(10).join(lines)}
Vrst rst_source vss PWL({' '.join(rst)})
Rrst rst_source rst {CONTROL_OHMS}
Crst rst vss {{wire_cap*cap_factor}}
Xdivider vdd vss vss clk p2 p1 p0 s1 s0 rst tc div_out divider

* the retime's tc input and the logic's div_out input as loads
Xretime vdd vss n1_load tc vss vss vdd retime_sel retime_selb retime_miss retime
Vn1_load n1_load vss 0
Cretime_sel retime_sel vss {{wire_cap*cap_factor}}
Cretime_selb retime_selb vss {{wire_cap*cap_factor}}
Cretime_miss retime_miss vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}

{transient(stop)}
.control
run
wrdata sweep.txt v(clk) v(tc) v(div_out)
.endc
.end
"""


def sweep_run(corner, frequency, folder):
    """Every N at one frequency; returns the count of wrong cases."""
    period = 1 / frequency
    segments, start = [], 0.0
    for n in N_VALUES:
        release = start + 1.3 * period
        segments.append((start, release, n))
        start = release + (2 * n + 3) * period
    run_folder = folder / "sweep"
    spice.run(sweep_deck(corner, frequency, segments, start), "sweep", run_folder)
    waves = read_waves(run_folder / "sweep.txt")
    t, level = waves["time"], corner.vdd / 2
    edges = measure.crossings(t, waves["v(clk)"], level, "rise")
    tc = measure.crossings(t, waves["v(tc)"], level, "rise")
    div = measure.crossings(t, waves["v(div_out)"], level, "rise")
    errors = 0
    bounds = [s[0] for s in segments[1:]] + [start]
    for (begin, release, n), end in zip(segments, bounds):
        inside = lambda marks: marks[(marks > release) & (marks < end)]
        errors += case_error(f"sweep N = {n}", n, inside(tc), inside(div), edges, 1)
    return errors


def reference_source(start_edge, stop, corner):
    """Reference PWL: a short first cycle while rst is high, then 250 MHz from the start edge on."""
    points = [(0.0, 0.0), (0.1e-9, 0.0), (0.1e-9 + REFERENCE_EDGE_S, corner.vdd),
              (0.9e-9, corner.vdd), (0.9e-9 + REFERENCE_EDGE_S, 0.0)]
    rise = start_edge
    while rise < stop:
        fall = rise + 0.5 / REFERENCE_HZ
        points += [(rise, 0.0), (rise + REFERENCE_EDGE_S, corner.vdd),
                   (fall, corner.vdd), (fall + REFERENCE_EDGE_S, 0.0)]
        rise += 1 / REFERENCE_HZ
    return " ".join(f"{t:.5e} {v:g}" for t, v in points)


def select_deck(corner, band, code, n, stop):
    p, s = swallow_settings(n)
    return f"""select path at N = {n}, band {band} code {code}
{spice.header_lines(corner)}.include {spice.circuit('ring')}
.include {spice.circuit('divider')}

Vvss vss 0 0
Vdd vdd vss {{vdd}}
{DIGITAL_SUPPLY}
{static_sources('code', code, 7)}
{static_sources('band', band, 3)}
{static_sources('p', p, 3)}
{static_sources('s', s, 2)}
Vsleep sleep vss 0
Vrelock relock vss 0

* reference with real edges through a source resistance; rst falls 300 ps after its first rising edge
Vref ref_source vss PWL({reference_source(1.7e-9, stop, corner)})
Rref ref_source ref {SOURCE_OHMS}
Vrst rst_source vss PWL(0 {{vdd}} 0.4n {{vdd}} 0.42n 0)
Rrst rst_source rst {CONTROL_OHMS}

* reference path and ring
Xrefbuf vdd vss vn vp sleep ref ref_r ref_g refbuf
Xrefgate vdd vss ref_r sel ref_gb refgate
Xreplica vdd vss ref_gb ref_g vn vp sleep starved_inv
Xreplica_band vss ref_g band2 band1 band0 band_bank
Xpd_clock vdd vss ref_g pd_clock pdbuf
{ring_block('sel', 'selb', 'ref_g')}

* divider and select
Xdivider vdd_digital vss vss n2 p2 p1 p0 s1 s0 rst tc div_out divider
Xretime vdd_digital vss n1 tc ref_r vdd rst sel selb miss retime

* probe: a second refgate with its reference input high, loaded as ref_g is, shows the sel to ref_g delay
* of an early reference; it adds one refgate input to the load on sel
Xprobe_gate vdd vss vdd sel probe_gb refgate
Xprobe_stage vdd vss probe_gb probe_g vn vp sleep starved_inv
Xprobe_band vss probe_g band2 band1 band0 band_bank
Xprobe_pd vdd vss probe_g probe_pd pdbuf
Xprobe_mux vdd vss vss probe_g vss vdd probe_n1 inj_mux

* wire loads
Cref ref vss {{wire_cap*cap_factor}}
Crst rst vss {{wire_cap*cap_factor}}
Cref_r ref_r vss {{wire_cap*cap_factor}}
Cref_gb ref_gb vss {{wire_cap*cap_factor}}
Cref_g ref_g vss {{wire_cap*cap_factor}}
Cpd_clock pd_clock vss {{wire_cap*cap_factor}}
Csel sel vss {{wire_cap*cap_factor}}
Cselb selb vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}
Cmiss miss vss {{wire_cap*cap_factor}}
Cprobe_gb probe_gb vss {{wire_cap*cap_factor}}
Cprobe_g probe_g vss {{wire_cap*cap_factor}}
Cprobe_pd probe_pd vss {{wire_cap*cap_factor}}
Cprobe_n1 probe_n1 vss {{wire_cap*cap_factor}}

{transient(stop)}
.control
run
wrdata select.txt v(ref_r) v(ref_g) v(n1) v(n2) v(fb) v(sel) v(selb) v(probe_g) v(miss) v(rst)
.endc
.end
"""


def select_run(corner, target, n, folder):
    """Returns edge-count errors, worst n1 low level and, for the 5 GHz case, the retime margin."""
    band, code, free = choose_setting(corner, target, folder)
    log(f"select path at {target / 1e9:.1f} GHz, N = {n}: band {band} code {code}, free ring {free / 1e9:.3f} GHz")
    start_edge, periods = 1.7e-9, 2
    stop = start_edge + periods / REFERENCE_HZ + 0.45e-9
    run_folder = folder / f"select_{n}"
    spice.run(select_deck(corner, band, code, n, stop), "select", run_folder)
    waves = read_waves(run_folder / "select.txt")
    t, level = waves["time"], corner.vdd / 2
    rise = lambda name: measure.crossings(t, waves[f"v({name})"], level, "rise")
    fall = lambda name: measure.crossings(t, waves[f"v({name})"], level, "fall")

    references = rise("ref_r")
    references = references[references > start_edge - 0.1e-9]
    if references.size < periods + 1:
        raise measure.MeasurementError(f"only {references.size} reference edges after the start")
    counts = {name: edge_counts(references[:periods + 1], rise(name)) for name in ("n1", "n2")}
    errors = sum(1 for k in range(periods) if counts["n1"][k] != n or counts["n2"][k] != n)
    log(f"edges per reference period: n1 {counts['n1']}, n2 {counts['n2']} (N = {n})")

    n1_falls, ref_g_rises = fall("n1"), rise("ref_g")
    injected = [n1_falls[n1_falls > r][0] for r in ref_g_rises[ref_g_rises > start_edge - 0.1e-9]
                if np.any(n1_falls > r)]
    low = low_phase_maximum(t, waves["v(n1)"], injected, corner.vdd, 1 / (n * REFERENCE_HZ))
    # sel also rises while the digital supply ramps up, before the start edge
    sel_rises, sel_falls = rise("sel"), fall("sel")
    sel_rises = sel_rises[sel_rises > start_edge]
    misses = [float(np.interp(s + 0.1e-9, t, waves["v(miss)"])) > level for s in sel_rises]
    log(f"injected edges {len(injected)}, n1 low phase maximum {low * 1e3:.1f} mV, misses {sum(misses)}")

    n1_rises = rise("n1")
    windows = [(n1_rises[n1_rises < r][-1], sel_falls[sel_falls > r][0]) for r in sel_rises
               if np.any(n1_rises < r) and np.any(sel_falls > r)]
    pair = stage_pair_delay(n1_rises[n1_rises > start_edge], rise("fb"), windows)
    delay = select_delays(rise("n1"), sel_rises, rise("probe_g"))
    log(f"two stage delays {pair * 1e12:.1f} ps, retime and refgate {delay * 1e12:.1f} ps")
    return errors, low, pair - delay


def main():
    corner = spice.corner_from_environment()
    folder = corner.workdir / "divider"

    # ratio_errors: one count for each case (nine N values at 1.1 times the ring's top, and the ring's top and
    # bottom) that shows a wrong number of input cycles between rising tc or rising div_out edges, or too few
    ratio_errors = 0
    top_frequency = None
    for name, (band, code, n) in RING_CASES.items():
        error, frequency = counting_run(corner, name, band, code, n, folder)
        ratio_errors += error
        if name == "top":
            top_frequency = frequency
    ratio_errors += sweep_run(corner, SPEED_MARGIN * top_frequency, folder)

    # edge_count_errors: reference periods, at about 3 and 5 GHz, without exactly N rising edges on n1 and on n2
    # n1_low_max_mv: highest n1 in the quarter ring period after each injected edge has settled below 2 % of vdd
    # retime_margin_ps: two stage delays (rising n1 to rising fb) less the worst rising n1 to rising sel delay
    # plus the sel to ref_g delay of an early reference, at 5 GHz
    edge_errors, lows, margin = 0, [], None
    for target, n in SELECT_CASES:
        errors, low, pair_margin = select_run(corner, target, n, folder)
        edge_errors += errors
        lows.append(low)
        if target == 5.0e9:
            margin = pair_margin

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log(f"divider bench at {corner.name}: {cpu:.0f} s of simulator CPU")
    print(f"ratio_errors = {ratio_errors}")
    print(f"edge_count_errors = {edge_errors}")
    print(f"n1_low_max_mv = {max(lows) * 1e3:.1f}")
    print(f"retime_margin_ps = {margin * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        log(f"divider bench failed: {error}")
        sys.exit(1)
