import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.prescaler import read_waves
from sim import measure, spice
from sim.measure import select_delays, stage_pair_delay

REFERENCE_HZ = 250e6
N_VALUES = range(12, 21)
SPEED_MARGIN = 1.1
# the specification's divider check reads ten reference periods of each N
SWEEP_PERIODS = 10
RING_PERIODS = 3

# ring settings for the counting runs, as (band, code, N)
# The operating point of the ring deck fails at ff at band 7 code 0, so the bottom stops at the fourth code, the
# lowest that the loop uses outside the modulator's dither
CODE_LOW = 4
RING_CASES = {"top": (0, 127, 19), "bottom": (7, CODE_LOW, 12)}

# select-path runs, as (target frequency, N); the ring is set to run free just above the target
SELECT_CASES = ((5.0e9, 20), (3.0e9, 12))
SELECT_ABOVE = (1.01, 1.06)
SEARCH_STEPS = 5
MARGIN_HZ = 5.0e9
# one held reference cycle, then the restart edge
HELD_RISE_S = 0.1e-9
HELD_FALL_S = 0.9e-9
START_EDGE_S = 1.7e-9
# rst falls as the logic drops it, on the falling reference edge; the retime samples rst on the falling n1 and
# the prescaler on the rising n2 one stage later, so a release between those two edges would start the prescaler
# a ring cycle early (doc/notes/divider-start-count.md)
RELEASE_DELAY_S = 50e-12
LATE_PERIODS = 2
# The ring's time from an injection to its Nth edge depends on how long n1 stalled before it, by up to 150 ps at
# tt after a 75 ps stall against one of 9 ps. Reference periods of 4.5 ns let the ring stall about 500 ps in every
# late period, so the time measured in one late period holds in the next.
LATE_PERIOD_S = 4.5e-9

# timed run: the reference at lock, 10 ps early and 36 ps early, each after a late period
# The ring's time from an injection to its Nth edge also depends a little on how long n1 stalled before the one
# that was measured, so each offset lands within a few picoseconds of its aim and is judged as it came out.
TIMED_OFFSETS = (0.0, -10e-12, -36e-12)
MISS_FREE_FROM = -15e-12
MISS_BELOW = -30e-12
MISS_READ_S = 0.5e-9

# control run: rst falls, inj_en rises, rst rises again
CONTROL_CLOCK_HZ = 5e9
CONTROL_N = 12
CONTROL_STEPS_S = (1.0e-9, 5.0e-9, 11.0e-9)
CONTROL_TAIL_S = 1.5e-9

SOURCE_OHMS = 200
CONTROL_OHMS = 1000
REFERENCE_EDGE_S = 20e-12
RAMP_TOLERANCE = 1e-4

# In the operating point the divider and the retime block hold many nodes that only leakage ties to a rail. With a
# shunt of 1 Tohm every node of the ring-top deck ended as NaN at ff; 10 Gohm converges, and its 70 pA at vdd
# moves a 0.3 fF dynamic node by about 1 mV in a 4.5 ns reference period.
TRAN_OPTIONS = ".options method=trap abstol=1e-10 rshunt=1e10"
# about 85 steps a cycle at 1.1 times the ring's top
MAX_STEP = 2e-12
# the ring's bottom, 1.2 to 1.8 GHz, still gets 140 steps a cycle
BOTTOM_STEP = 4e-12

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


def transient(stop, step=MAX_STEP):
    """Transient to stop, rounded up to a whole maximum step: a stop time a fraction of a step past the last time
    point made ngspice collapse its final step to 1e-24 s, at ff and at ss (doc/notes/divider-simulation.md)."""
    stop = math.ceil(round(stop / step, 6)) * step
    return f"{TRAN_OPTIONS}\n.tran {step / 4:.3e} {stop:.6e} 0 {step:.3e}"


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


def first_framed_edge(restart, n1_rises, sel_rises):
    """Which rising n1 after the restart edge the first select after it frames, counting from 1.

    restart is the falling n1 that the reference makes when the hold clears; the framed edge is the last rising
    n1 before the first rising sel after it.
    """
    n1_rises = np.asarray(n1_rises, dtype=float)
    sel_rises = np.asarray(sel_rises, dtype=float)
    later = sel_rises[sel_rises > restart]
    if later.size == 0:
        raise measure.MeasurementError(f"no select after the restart at {restart:g} s")
    framed = int(np.sum((n1_rises > restart) & (n1_rises < later[0])))
    if framed == 0:
        raise measure.MeasurementError(f"the select at {later[0]:g} s frames no ring edge")
    return framed


def low_phase_maximum(t, n1, injected_falls, vdd, ring_period):
    """Highest n1 level in the low phase after each injected edge, before the ring's next rise begins.

    The low phase starts at the first minimum of n1 below vdd / 2 after the edge and ends at the last minimum
    before its next rising crossing of vdd / 2, where the monotonic rise of the next ring cycle begins; a runt
    therefore shows as a maximum inside it. ring_period bounds the search for both.
    """
    t = np.asarray(t, dtype=float)
    n1 = np.asarray(n1, dtype=float)
    worst = None
    for fall in injected_falls:
        below = np.nonzero((t > fall) & (n1 < vdd / 2))[0]
        if below.size == 0 or t[below[0]] > fall + ring_period / 2:
            raise measure.MeasurementError(f"n1 does not fall after the edge at {fall:g} s")
        turning = np.nonzero(np.diff(n1[below[0]:]) > RAMP_TOLERANCE)[0]
        if turning.size == 0:
            raise measure.MeasurementError(f"the run ends inside the low phase after {fall:g} s")
        first = below[0] + turning[0]
        if t[first] > fall + ring_period:
            raise measure.MeasurementError(f"n1 has no minimum within a ring period after the edge at {fall:g} s")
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


def window_edges(sel_rises, fb_rises, ref_g_rises):
    """For each select pulse, the ring's own rising fb after it and the rising ref_g nearest to that fb edge.

    The ring's fb edge comes two stages after the n1 edge that set sel whether or not the reference has
    already replaced it at n1, so its time marks lock; the reference offset is ref_g less fb, negative when the
    reference is early.
    """
    fb_rises = np.asarray(fb_rises, dtype=float)
    ref_g_rises = np.asarray(ref_g_rises, dtype=float)
    result = []
    for sel in np.asarray(sel_rises, dtype=float):
        later = fb_rises[fb_rises > sel]
        if later.size == 0 or ref_g_rises.size == 0:
            raise measure.MeasurementError(f"select at {sel:g} s has no fb edge after it or no reference")
        fb = later[0]
        ref_g = ref_g_rises[np.argmin(np.abs(ref_g_rises - fb))]
        result.append((fb, ref_g))
    return result


def miss_errors(offsets, misses, no_miss_from, miss_below):
    """Wrong miss readings over the select pulses, from each reference offset (ref_g less the ring's fb).

    A reference no earlier than no_miss_from must not read as a miss, and one at or before miss_below must; an
    offset between the two is not judged. A run without a period on each side judges nothing and raises.
    """
    if len(offsets) != len(misses) or not len(offsets):
        raise measure.MeasurementError("offsets and miss readings do not pair up")
    errors, judged = 0, set()
    for offset, missed in zip(offsets, misses):
        if offset >= no_miss_from:
            errors += bool(missed)
            judged.add("no miss")
        elif offset <= miss_below:
            errors += not missed
            judged.add("miss")
    if judged != {"no miss", "miss"}:
        raise measure.MeasurementError("the reference offsets do not reach both sides of the miss threshold")
    return errors


def reference_injections(sel_rises, sel_falls, ref_g_rises, n1_falls, fb_rises):
    """The falling n1 that each reference edge inside a select window makes, the window opened before it, where
    the ring's own rising fb came while the window was open.

    A reference that rose before its window opened is timed by the select and is left out, and so is one with
    no window open, such as the restart edge. So is a reference early enough to pull n1 low before the ring's
    own fb rose: n2 then turns back, fb stays low until the window closes, and no fall of fb follows the
    injection. A reference inside a window with no falling n1 before the window closes raises.
    """
    sel_rises, sel_falls, ref_g_rises, n1_falls, fb_rises = (np.asarray(values, dtype=float) for values in
                                                             (sel_rises, sel_falls, ref_g_rises, n1_falls, fb_rises))
    if any(np.any(np.diff(edges) <= 0) for edges in (sel_rises, sel_falls, n1_falls, fb_rises)):
        raise measure.MeasurementError("the edges of a waveform must come in time order")
    injected = []
    for reference in ref_g_rises:
        opened = sel_rises[sel_rises < reference]
        if opened.size == 0:
            continue
        closed = sel_falls[sel_falls > opened[-1]]
        if closed.size and closed[0] < reference:
            continue
        falls = n1_falls[n1_falls > reference]
        if falls.size == 0 or (closed.size and falls[0] > closed[0]):
            raise measure.MeasurementError(f"the reference at {reference:g} s makes no falling n1 in its window")
        own = fb_rises[fb_rises > opened[-1]]
        if own.size == 0 or (closed.size and own[0] > closed[0]):
            log(f"the reference at {reference:g} s came before the ring's own fb edge and is not judged")
            continue
        injected.append(falls[0])
    return injected


def window_close_margins(t, waves, edges, ref_g, level, ring_period):
    """Close margins of the reference-timed injections of a select run; a run with none raises."""
    injected = reference_injections(edges["sel"], edges["sel_fall"], ref_g, edges["n1_fall"], edges["fb"])
    if not injected:
        raise measure.MeasurementError("no reference edge came inside a select window")
    return measure.close_margins(t, waves["v(n1)"], waves["v(fb)"], waves["v(sel)"], waves["v(selb)"], level,
                                 injected, ring_period)


def ring_block(sel, selb, reference):
    """Bias, DAC and ring, with the loads on n1, n2 and fb that the top level gives them."""
    return f"""Xbias vdd vss sleep nbias bias
Xidac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp idac
Xring vdd vss {reference} {sel} {selb} vn vp band2 band1 band0 ring_sleep n1 n2 fb ring
Xoutbuf vdd vss n2 clk_out outbuf
Cout clk_out vss {{20e-15}}
Xpd_data vdd vss fb pd_data pdbuf
Cnbias nbias vss {{wire_cap*cap_factor}}
Cvn vn vss {{wire_cap*cap_factor}}
Cvp vp vss {{wire_cap*cap_factor}}
Cn1 n1 vss {{wire_cap*cap_factor}}
Cn2 n2 vss {{wire_cap*cap_factor}}
Cfb fb vss {{wire_cap*cap_factor}}
Cpd_data pd_data vss {{wire_cap*cap_factor}}

* The ring's sleep holds n2 and fb low in the operating point, which the starved stages with hysteresis need at
* ff, and falls to start the ring.
Vring_sleep ring_sleep_source vss PWL(0 {{vdd}} 50p {{vdd}} 70p 0)
Rring_sleep ring_sleep_source ring_sleep {CONTROL_OHMS}
Cring_sleep ring_sleep vss {{wire_cap*cap_factor}}"""


def free_ring_deck(corner, band, code, stop, divider, step=MAX_STEP):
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

{transient(stop, step)}
.save {saved}
.control
run
wrdata ring.txt {saved}
.endc
.end
"""


def free_frequency(corner, band, code, guess, folder, known=None):
    """Free-running frequency of the ring with its loads, from rising n2 edges 2 to 6; a slow ring gets a longer run.

    known maps (band, code) to the frequencies of the runs made already, which the run's length does not change;
    a new one is added to it."""
    if known is not None and (band, code) in known:
        return known[band, code]
    run_folder = folder / f"free_b{band}_c{code}"
    stop = 7.5 / guess + 0.2e-9
    for _ in range(2):
        spice.run(free_ring_deck(corner, band, code, stop, None), "ring", run_folder)
        waves = read_waves(run_folder / "ring.txt")
        rises = measure.crossings(waves["time"], waves["v(n2)"], corner.vdd / 2, "rise")
        if rises.size >= 7:
            frequency = 4 / (rises[6] - rises[2])
            log(f"free ring band {band} code {code}: {frequency / 1e9:.3f} GHz")
            if known is not None:
                known[band, code] = frequency
            return frequency
        if rises.size >= 3:
            stop = 7.5 * (rises[-1] - rises[1]) / (rises.size - 2) + 0.3e-9
        else:
            stop *= 3
    raise measure.MeasurementError(f"ring at band {band} code {code} made {rises.size} edges by {stop:g} s")


def choose_setting(corner, target, folder, known=None):
    """A band and code at which the free ring runs 1 to 6 % above the target, or the slowest one above it.

    The band is the slowest whose code 127 reaches the target, by bisection; the code follows by secant steps.
    """
    low, high = SELECT_ABOVE
    fastest, slowest = 0, 7
    known = {} if known is None else known

    def frequency(band, code):
        return free_frequency(corner, band, code, target, folder, known)

    if frequency(0, 127) < low * target:
        raise spice.SimulationError(f"no band reaches {target / 1e9:.2f} GHz")
    while slowest - fastest > 1:
        middle = (fastest + slowest) // 2
        if frequency(middle, 127) >= low * target:
            fastest = middle
        else:
            slowest = middle
    band = slowest if frequency(slowest, 127) >= low * target else fastest
    bottom, top = CODE_LOW, 127
    if frequency(band, CODE_LOW) >= low * target:
        return band, CODE_LOW, frequency(band, CODE_LOW)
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


def counting_run(corner, name, band, code, n, folder, known=None, step=MAX_STEP):
    """Divider clocked by the free ring; returns the error flag of the case and the ring frequency."""
    guess = free_frequency(corner, band, code, 5e9 if name == "top" else 2.5e9, folder, known)
    release = 0.4e-9
    stop = release + ((RING_PERIODS + 1) * n + 4) / guess
    run_folder = folder / f"ring_{name}"
    spice.run(free_ring_deck(corner, band, code, stop, (n, release), step), "ring", run_folder)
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
    return case_error(f"ring {name}", n, tc, div, edges, RING_PERIODS), frequency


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

* the two gates of the retime block on tc (an inverter and the nand with inj_en, as in circuits/retime.sp) as its
* load; the whole block, idle here, would add a fifth to the run time of this longest run
Ntcb_p tc_b tc vdd vdd pmos_lvt nfin=1 asej={{1*7.29e-16}} adej={{1*7.29e-16}} psej={{1*5.4e-8}} pdej={{1*5.4e-8}}
Ntcb_n tc_b tc vss vss nmos_lvt nfin=1 asej={{1*7.29e-16}} adej={{1*7.29e-16}} psej={{1*5.4e-8}} pdej={{1*5.4e-8}}
Ntcen_p tcen_b tc vdd vdd pmos_lvt nfin=1 asej={{1*7.29e-16}} adej={{1*7.29e-16}} psej={{1*5.4e-8}} pdej={{1*5.4e-8}}
Ntcen_n tcen_b tc tcen_s vss nmos_lvt nfin=3 asej={{3*7.29e-16}} adej={{3*7.29e-16}} psej={{3*5.4e-8}} pdej={{3*5.4e-8}}
Ntcen_s tcen_s vdd vss vss nmos_lvt nfin=3 asej={{3*7.29e-16}} adej={{3*7.29e-16}} psej={{3*5.4e-8}} pdej={{3*5.4e-8}}
Ctc_b tc_b vss {{wire_cap*cap_factor}}
Ctcen_b tcen_b vss {{wire_cap*cap_factor}}
Ctcen_s tcen_s vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}

{transient(stop)}
.save v(clk) v(tc) v(div_out)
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
        start = release + ((SWEEP_PERIODS + 1) * n + 3) * period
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
        errors += case_error(f"sweep N = {n}", n, inside(tc), inside(div), edges, SWEEP_PERIODS)
    return errors


def reference_source(rises, corner):
    """Reference PWL: a short first cycle while rst is high, then a rising edge at each of rises, each high for
    half a reference period or until shortly before the next rise."""
    points = [(0.0, 0.0), (HELD_RISE_S, 0.0), (HELD_RISE_S + REFERENCE_EDGE_S, corner.vdd),
              (HELD_FALL_S, corner.vdd), (HELD_FALL_S + REFERENCE_EDGE_S, 0.0)]
    for k, rise in enumerate(rises):
        fall = rise + 0.5 / REFERENCE_HZ
        if k + 1 < len(rises):
            fall = min(fall, (rise + rises[k + 1]) / 2)
        points += [(rise, 0.0), (rise + REFERENCE_EDGE_S, corner.vdd),
                   (fall, corner.vdd), (fall + REFERENCE_EDGE_S, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def select_deck(corner, band, code, n, rises, stop):
    """The top level of circuits/mdll.sp around the ring, with the divider and the retime on a ramped supply."""
    p, s = swallow_settings(n)
    release = HELD_FALL_S + REFERENCE_EDGE_S + RELEASE_DELAY_S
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
Vinj_en inj_en vss {{vdd}}

* reference with real edges through a source resistance; rst falls after its first falling edge
Vref ref_source vss PWL({reference_source(rises, corner)})
Rref ref_source ref {SOURCE_OHMS}
Vrst rst_source vss PWL(0 {{vdd}} {release:.4e} {{vdd}} {release + 20e-12:.4e} 0)
Rrst rst_source rst {CONTROL_OHMS}

* reference path, ring and detector as in the top level
Xrefbuf vdd vss vn vp ring_sleep relock ref ref_r ref_g refbuf
Xband_ref vss ref_g band2 band1 band0 band_bank
{ring_block('sel', 'selb', 'ref_g')}
Xpd_clock vdd vss ref_g pd_clock pdbuf
* the detector's latch has no reliable operating point at ff, so it shares the ramped supply
Xbbpd vdd_digital vss pd_clock pd_data early bbpd

* divider and select
Xdivider vdd_digital vss sleep n2 p2 p1 p0 s1 s0 rst tc div_out divider
Xretime vdd_digital vss n1 tc ref_r inj_en rst sel selb miss retime

* wire loads
Cref ref vss {{wire_cap*cap_factor}}
Crst rst vss {{wire_cap*cap_factor}}
Cref_r ref_r vss {{wire_cap*cap_factor}}
Cref_g ref_g vss {{wire_cap*cap_factor}}
Cpd_clock pd_clock vss {{wire_cap*cap_factor}}
Cearly early vss {{wire_cap*cap_factor}}
Csel sel vss {{wire_cap*cap_factor}}
Cselb selb vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cdiv_out div_out vss {{wire_cap*cap_factor}}
Cmiss miss vss {{wire_cap*cap_factor}}

{transient(stop)}
.save v(ref_r) v(ref_g) v(n1) v(n2) v(fb) v(sel) v(selb) v(miss)
.control
run
wrdata select.txt v(ref_r) v(ref_g) v(n1) v(n2) v(fb) v(sel) v(selb) v(miss)
.endc
.end
"""


def select_waves(corner, band, code, n, rises, folder):
    # after a long stall the ring's first cycle takes longer, over 400 ps at 3 GHz at ss
    stop = rises[-1] + 1.0e-9
    spice.run(select_deck(corner, band, code, n, rises, stop), "select", folder)
    waves = read_waves(folder / "select.txt")
    t, level = waves["time"], corner.vdd / 2
    edges = {}
    for name in ("ref_r", "ref_g", "n1", "n2", "fb", "sel"):
        edges[name] = measure.crossings(t, waves[f"v({name})"], level, "rise")
    for name in ("n1", "sel"):
        edges[name + "_fall"] = measure.crossings(t, waves[f"v({name})"], level, "fall")
    # sel also rises while the digital supply ramps up, before the start edge
    edges["sel"] = edges["sel"][edges["sel"] > rises[0]]
    if edges["sel"].size < len(rises) - 1:
        raise measure.MeasurementError(f"{edges['sel'].size} select pulses for {len(rises) - 1} reference periods")
    return t, waves, edges


def select_run(corner, target, n, folder, known=None):
    """Edge counts, n1 low level and select timing with the reference late in every period (ring fast)."""
    band, code, free = choose_setting(corner, target, folder, known)
    log(f"select path at {target / 1e9:.1f} GHz, N = {n}: band {band} code {code}, free ring {free / 1e9:.3f} GHz")
    rises = [START_EDGE_S + k * LATE_PERIOD_S for k in range(LATE_PERIODS + 1)]
    t, waves, edges = select_waves(corner, band, code, n, rises, folder / f"select_{n}")

    references = edges["ref_r"][edges["ref_r"] > START_EDGE_S - 0.1e-9]
    if references.size < LATE_PERIODS + 1:
        raise measure.MeasurementError(f"only {references.size} reference edges after the start")
    # the first period after the release counts like every later one
    counts = {name: edge_counts(references[:LATE_PERIODS + 1], edges[name]) for name in ("n1", "n2")}
    errors = sum(1 for k in range(LATE_PERIODS) if counts["n1"][k] != n or counts["n2"][k] != n)
    log(f"edges per reference period: n1 {counts['n1']}, n2 {counts['n2']} (N = {n})")

    ref_g = edges["ref_g"][edges["ref_g"] > START_EDGE_S - 0.1e-9]
    n1_falls = edges["n1_fall"]
    # the restart edge is the falling n1 that the first reference edge after the release makes
    if not np.any(n1_falls > ref_g[0]):
        raise measure.MeasurementError("n1 does not fall after the first reference edge")
    restart = n1_falls[n1_falls > ref_g[0]][0]
    framed = first_framed_edge(restart, edges["n1"], edges["sel"])
    errors += int(framed != n)
    log(f"restart edge {(restart - ref_g[0]) * 1e12:.1f} ps after ref_g; the first select frames rising n1 "
        f"number {framed} after it (N = {n})")
    # the start edge restarts a ring that stood still in reset, and n1 settles more slowly after it
    injected = [n1_falls[n1_falls > r][0] for r in ref_g[1:] if np.any(n1_falls > r)]
    low = low_phase_maximum(t, waves["v(n1)"], injected, corner.vdd, 1 / (n * REFERENCE_HZ))
    log(f"injected edges {len(injected)}, n1 low phase maximum {low * 1e3:.1f} mV")

    sel_rises, n1_rises = edges["sel"], edges["n1"]
    windows = [(n1_rises[n1_rises < r][-1], edges["sel_fall"][edges["sel_fall"] > r][0]) for r in sel_rises
               if np.any(n1_rises < r) and np.any(edges["sel_fall"] > r)]
    pair = stage_pair_delay(n1_rises[n1_rises > START_EDGE_S], edges["fb"], windows)
    delay = select_delays(n1_rises, sel_rises)
    pairs = window_edges(sel_rises, edges["fb"], ref_g)
    log(f"two stage delays {pair * 1e12:.1f} ps, rising n1 to rising sel {delay * 1e12:.1f} ps (worst), "
        f"sel to the ring's fb in the windows {', '.join(f'{(fb - s) * 1e12:.1f}' for s, (fb, _) in zip(sel_rises, pairs))} ps")
    # time from the injected reference edge to the ring's own fb edge N cycles later, for the timed run
    ring_time = pairs[-1][0] - ref_g[-2]
    closes = None
    if target == MARGIN_HZ:
        closes = window_close_margins(t, waves, edges, ref_g, corner.vdd / 2, 1 / target)
        log("window close before the fall of fb after each injection " +
            ", ".join(f"{c * 1e12:.1f}" for c in closes) + " ps")
    return {"errors": errors, "low": low, "pair": pair, "delay": delay, "band": band, "code": code,
            "ring_time": ring_time, "sel_rises": sel_rises, "n1_rises": n1_rises, "closes": closes}


def timed_run(corner, n, setting, folder):
    """Reference placed at lock and early by the set offsets after one late period; miss readings and offsets."""
    # The ring's time from an injected edge to its Nth fb edge depends on how long n1 stalled before it, so
    # every timed period follows a late one, as the period that measured that time did.
    rises = [START_EDGE_S]
    for offset in TIMED_OFFSETS:
        rises.append(rises[-1] + LATE_PERIOD_S)
        rises.append(rises[-1] + setting["ring_time"] + offset)
    t, waves, edges = select_waves(corner, setting["band"], setting["code"], n, rises, folder / f"timed_{n}")
    ref_g = edges["ref_g"][edges["ref_g"] > START_EDGE_S - 0.1e-9]
    pairs = window_edges(edges["sel"], edges["fb"], ref_g)
    offsets = [r - fb for fb, r in pairs]
    misses = [float(np.interp(s + MISS_READ_S, t, waves["v(miss)"])) > corner.vdd / 2 for s in edges["sel"]]
    log("reference offsets " + ", ".join(f"{o * 1e12:.1f}" for o in offsets) + " ps, misses " +
        ", ".join(str(int(m)) for m in misses))
    errors = miss_errors(offsets, misses, MISS_FREE_FROM, MISS_BELOW)
    closes = window_close_margins(t, waves, edges, ref_g, corner.vdd / 2, 1 / MARGIN_HZ)
    log("window close before the fall of fb after each reference-timed injection " +
        ", ".join(f"{c * 1e12:.1f}" for c in closes) + " ps")
    return errors, select_delays(edges["n1"], edges["sel"]), closes


def control_deck(corner, stop):
    """The retime block alone, n1 from a 5 GHz clock, tc pulsed every N cycles, inj_en and rst stepped."""
    period = 1 / CONTROL_CLOCK_HZ
    tc = ["0 0"]
    k = CONTROL_N - 1
    while (k + 3) * period < stop:
        rise = (k + 0.25) * period
        tc += [f"{rise:.5e} 0", f"{rise + 20e-12:.5e} {{vdd}}", f"{rise + 2 * period:.5e} {{vdd}}",
               f"{rise + 2 * period + 20e-12:.5e} 0"]
        k += CONTROL_N
    inj_rise, rst_rise = CONTROL_STEPS_S[1], CONTROL_STEPS_S[2]
    return f"""retime under inj_en and rst
{spice.header_lines(corner)}
Vvss vss 0 0
Vdd vdd vss PWL(0 0 100p {{vdd}})
Vclock clock_sine vss SIN({{vdd/2}} {{vdd/2}} {CONTROL_CLOCK_HZ:.6e} 0 0 -90)
Xdriver vdd vss vss clock_sine clock_driven clkbuf
Rclock clock_driven n1 {SOURCE_OHMS}
Vtc tc_source vss PWL({' '.join(tc)})
Rtc tc_source tc {CONTROL_OHMS}
Vref ref_source vss 0
Rref ref_source ref {CONTROL_OHMS}
Vinj_en inj_source vss PWL(0 0 {inj_rise:.4e} 0 {inj_rise + 20e-12:.4e} {{vdd}})
Rinj_en inj_source inj_en {CONTROL_OHMS}
Vrst rst_source vss PWL(0 {{vdd}} {CONTROL_STEPS_S[0]:.4e} {{vdd}} {CONTROL_STEPS_S[0] + 20e-12:.4e} 0 {rst_rise:.4e} 0 {rst_rise + 20e-12:.4e} {{vdd}})
Rrst rst_source rst {CONTROL_OHMS}
Xretime vdd vss n1 tc ref inj_en rst sel selb miss retime

* the mux's select gates as the load of sel and selb
Xmux vdd vss vss vss sel selb mux_n1 inj_mux

* wire loads
Cclock_driven clock_driven vss {{wire_cap*cap_factor}}
Cn1 n1 vss {{wire_cap*cap_factor}}
Ctc tc vss {{wire_cap*cap_factor}}
Cref ref vss {{wire_cap*cap_factor}}
Cinj_en inj_en vss {{wire_cap*cap_factor}}
Crst rst vss {{wire_cap*cap_factor}}
Csel sel vss {{wire_cap*cap_factor}}
Cselb selb vss {{wire_cap*cap_factor}}
Cmiss miss vss {{wire_cap*cap_factor}}
Cmux_n1 mux_n1 vss {{wire_cap*cap_factor}}

{transient(stop)}
.save v(n1) v(sel) v(selb)
.control
run
wrdata control.txt v(n1) v(sel) v(selb)
.endc
.end
"""


def control_errors(t, sel, level, steps, stop, period):
    """Phases in which sel disobeys rst and inj_en: high through the first rst, low from three periods after rst
    falls until inj_en rises, pulsing after, and high from a period after rst rises again to the end.

    The hold ends on the first falling n1 that finds rst low; at ss rst needs more than the 160 ps that this run
    gives it before the first one, so the hold may end one period later.
    """
    release, inj_rise, rst_rise = steps
    t = np.asarray(t, dtype=float)
    sel = np.asarray(sel, dtype=float)
    errors = 0
    held = (t > 0.2e-9) & (t < release)
    free = (t > release + 3 * period) & (t < inj_rise)
    injecting = (t > inj_rise) & (t < rst_rise)
    stopped = (t > rst_rise + period) & (t < stop)
    if not all(np.any(phase) for phase in (held, free, injecting, stopped)):
        raise measure.MeasurementError("a phase of the control run holds no sample")
    errors += int(sel[held].min() < level)
    errors += int(sel[free].max() > level)
    pulses = measure.crossings(t[injecting], sel[injecting], level, "rise")
    errors += int(pulses.size < 1)
    errors += int(sel[stopped].min() < level)
    return errors


def control_run(corner, folder):
    stop = CONTROL_STEPS_S[2] + CONTROL_TAIL_S
    spice.run(control_deck(corner, stop), "control", folder / "control")
    waves = read_waves(folder / "control" / "control.txt")
    errors = control_errors(waves["time"], waves["v(sel)"], corner.vdd / 2, CONTROL_STEPS_S, stop,
                            1 / CONTROL_CLOCK_HZ)
    log(f"control run: {errors} phases where sel disobeys rst or inj_en")
    return errors


def margin_runs(corner, n, folder, known=None):
    """The select run and the timed run at 5 GHz; the select run's setting, its miss errors, the retime margin
    and the close margin."""
    setting = select_run(corner, MARGIN_HZ, n, folder, known)
    misses, timed_delay, timed_closes = timed_run(corner, n, setting, folder)
    margin = setting["pair"] - max(setting["delay"], timed_delay)
    close = min(np.min(setting["closes"]), np.min(timed_closes))
    return setting, misses, margin, close


def select_only():
    """The margin runs alone, for resizing the retime."""
    corner = spice.corner_from_environment()
    n = dict((target, n) for target, n in SELECT_CASES)[MARGIN_HZ]
    _, misses, margin, close = margin_runs(corner, n, corner.workdir / "divider_select")
    print(f"retime_margin_ps = {margin * 1e12:.1f}")
    print(f"close_margin_ps = {close * 1e12:.1f}")
    print(f"miss_errors = {misses}")
    print(f"cpu_minutes = {spice.cpu_minutes():.2f}")


def main():
    corner = spice.corner_from_environment()
    folder = corner.workdir / "divider"
    stages = spice.StageClock(log)

    # control_errors: sel not held high by rst or low by inj_en, or no select once both allow it
    controls = control_run(corner, folder)
    stages.end("control run")

    # ratio_errors: one count for each case (nine N values at 1.1 times the ring's top, and the ring's top and
    # bottom) that shows a wrong number of input cycles between rising tc or rising div_out edges, or too few
    # free ring frequencies by band and code, shared by the counting runs and the band and code choices
    known = {}
    band, code, n = RING_CASES["top"]
    ratio_errors, top_frequency = counting_run(corner, "top", band, code, n, folder, known)
    stages.end("ring top count")

    # The sweep is the longest run, so it runs beside the others: two simulator processes at most.
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweep = pool.submit(sweep_run, corner, SPEED_MARGIN * top_frequency, folder)
        band, code, n = RING_CASES["bottom"]
        ratio_errors += counting_run(corner, "bottom", band, code, n, folder, known, BOTTOM_STEP)[0]
        stages.end("ring bottom count, and the sweep if it ended first")

        # retime_margin_ps: two stage delays of a free ring cycle (rising n1 to rising fb) less the worst rising
        # n1 to rising sel at the mux, at 5 GHz
        # miss_errors: a miss read with the reference late or up to 15 ps early, or none read 30 ps early or more
        # edge_count_errors: reference periods, at about 3 and 5 GHz, without exactly N rising edges on n1 and n2,
        # the first after the release included, and a first select that does not frame the Nth ring edge after
        # the restart edge
        # n1_low_max_mv: highest n1 in the low phase after each injected edge has settled below 2 % of vdd
        # close_margin_ps: the least, over the injections by a reference edge inside the window at 5 GHz, of
        # the falling fb after the injected falling n1 less the later of the rising selb and the falling sel
        edge_errors, lows, margin, misses, close = 0, [], None, None, None
        for target, n in SELECT_CASES:
            if target == MARGIN_HZ:
                setting, misses, margin, close = margin_runs(corner, n, folder, known)
            else:
                setting = select_run(corner, target, n, folder, known)
            edge_errors += setting["errors"]
            lows.append(setting["low"])
            stages.end(f"select runs at {target / 1e9:g} GHz, and the sweep if it ended first")
        ratio_errors += sweep.result()
        stages.end("rest of the sweep")
    print(f"ratio_errors = {ratio_errors}")
    print(f"edge_count_errors = {edge_errors}")
    print(f"n1_low_max_mv = {max(lows) * 1e3:.1f}")
    print(f"retime_margin_ps = {margin * 1e12:.1f}")
    print(f"close_margin_ps = {close * 1e12:.1f}")
    print(f"miss_errors = {misses}")
    print(f"control_errors = {controls}")
    print(f"cpu_minutes = {stages.total():.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--select-only"]:
            select_only()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {' '.join(sys.argv[1:])}; the only option is --select-only")
        else:
            main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        log(f"divider bench failed: {error}")
        sys.exit(1)
