import argparse
import csv
import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.cosim import SIMULATOR_VARIABLE, SIMULATORS, check_log, compile_logic, logic_lines
from sim import spice
from sim.measure import longest_run
from sim.spice import ROOT, SimulationError

N = 20
P = 5
S = 0
REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 10e-12
FIRST_EDGE = 2e-9
RESET_RELEASE = 1e-9
# run rises on the falling edge after rising edge HOLD_CYCLES, and the reference steps at the fourth edge after that
HOLD_CYCLES = 12
CYCLES = 67
PHASE_STEP = 25e-12
STEP_AFTER_RELEASE = 3
MAX_STEP = 5e-12
FINE_STEP = 0.25e-12
FINE_WINDOW = 50e-12

# a code 0.2 above the lock point approaches lock from the fast side
PRESET_CODE = 60.5
PRESET_GAIN = 9

# lock: over the last 16 cycles the error stays within 3 ps, both decisions appear with no run longer
# than 8, and the integer code spans at most 2
LOCK_WINDOW = 16
LOCK_ERROR_PS = 3.0
LONGEST_RUN = 8
CODE_SPAN = 2


@dataclass
class Blocks:
    """Parameters of the behavioural blocks, the ones a fit to block benches would set."""
    f0: float = 5.0e9
    gain: float = 0.0017
    center: float = 60.3
    lsb: float = 4e-3
    track: float = 20e-15
    resistance: float = 15.9e3
    capacitance: float = 1e-12
    bypass: float = 10.0
    divider_delay: float = 15e-12
    detector_delay: float = 20e-12
    # injected-edge error at which the detector's decision changes, negative when the ring must lead
    detector_offset: float = 0.0


# The bridges add 1 ps at the input, the flop's or gate's 1 ps output edge and half of the output bridge's 10 ps
# ramp to the fitted delays of the detector's flop and the divider's select gate.
DECISION_OVERHEAD = 7e-12
SELECT_OVERHEAD = 7e-12


def ring_model(blocks, vdd, n):
    # Phase is counted in cycles on 1 pF nodes. capture follows the cycle count until the gated reference
    # rises and holds it, start copies capture while the reference is high, so the new cycle starts exactly
    # at the reference edge. free is the phase the ring would have had without injection.
    return f"""
.subckt ring_model vctrl ref_g out ahead
Bfrequency 0 cycles I=1e-12*{blocks.f0:g}*(1+{blocks.gain:g}*(v(vctrl)/{blocks.lsb:g}-{blocks.center:g}))
Ccycles cycles 0 1e-12
Bcapture 0 capture I=v(ref_g)<{vdd / 2:g} ? 1e-12/{blocks.track:g}*(v(cycles)-v(capture)) : 0
Ccapture capture 0 1e-12
Bstart 0 start I=v(ref_g)>={vdd / 2:g} ? 1e-12/{blocks.track:g}*(v(capture)-v(start)) : 0
Cstart start 0 1e-12
Bphase phase 0 V=v(cycles)-(v(ref_g)>={vdd / 2:g} ? v(capture) : v(start))
Bfree free 0 V=v(cycles)-v(start)

* the ring stalls low a quarter cycle before its Nth edge until the reference replaces that edge
Bout out 0 V={vdd / 2:g}*(1+tanh(3*sin(2*pi*min(v(phase),{n - 0.25:g}))))
Bahead ahead 0 V=v(free)>={n - blocks.detector_offset * blocks.f0:.6g} ? {vdd:g} : 0
.ends
"""


def dac_model(blocks, vdd):
    weights = "+".join(f"{2 ** bit}*v(code{bit})" for bit in range(6, -1, -1))
    return f"""
.subckt dac_model code6 code5 code4 code3 code2 code1 code0 relock vctrl
Bdac dac 0 V={blocks.lsb / vdd:g}*({weights})
Rfilter dac vctrl {{{blocks.resistance:g}*res_factor}}
Cfilter vctrl 0 {{{blocks.capacitance:g}*cap_factor}}
Sbypass dac vctrl relock 0 filter_bypass
.model filter_bypass sw vt={vdd / 2:g} vh=0 ron={blocks.bypass:g} roff=1e12
.ends
"""


def refgate_model(vdd):
    return f"""
.subckt refgate_model ref_r sel ref_g
Bgate ref_g 0 V=max(0, min({vdd:g}, v(ref_r)*v(sel)/{vdd:g}))
.ends
"""


def divider_model(n, delay, vdd):
    # One-hot count of ring edges. The select opens on the ring's falling edge after edge N-1 and closes
    # when the injected Nth edge rises.
    flops = [f"aflop0 q{n - 1} clock held NULL q0 NULL divider_flop"]
    flops += [f"aflop{i} q{i - 1} clock NULL held q{i} NULL divider_flop" for i in range(1, n)]
    return f"""
.subckt divider_model out ref_r run sel miss div_out
.model divider_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
.model divider_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=10e-12 t_fall=10e-12
.model divider_flop d_dff clk_delay={delay:g} set_delay={delay:g} reset_delay={delay:g} rise_delay=1e-12
+ fall_delay=1e-12
.model divider_gate d_and rise_delay={delay:g} fall_delay={delay:g}
.model divider_or d_or rise_delay=1e-12 fall_delay=1e-12
.model divider_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
aadc [out ref_r run] [clock reference released] divider_adc
* as the retime's hold, the release takes effect at the next rising reference edge
arelease released reference NULL NULL released_edge NULL divider_flop
ahold released_edge held divider_inverter
{chr(10).join(flops)}
awindow [q{n - 1} ~clock] window divider_gate
aselect [window held] select divider_or

* miss: the reference was already high when the select opened
amiss reference select NULL held missed NULL divider_flop
adac [select missed q{n - 1}] [sel miss div_out] divider_dac
.ends
"""


def detector_model(delay, vdd):
    # The data bridge falls later than it rises: injection collapses the free-running phase in the same
    # time step as the clock edge, and the sampler must still see the value from before it.
    return f"""
.subckt detector_model ref_g ahead early
.model detector_clock_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12
.model detector_data_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=3e-12
.model detector_flop d_dff clk_delay={delay:g} rise_delay=1e-12 fall_delay=1e-12
.model detector_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=10e-12 t_fall=10e-12
aclock [ref_g] [clock] detector_clock_adc
adata [ahead] [data] detector_data_adc
aflop data clock NULL NULL decision NULL detector_flop
adac [decision] [early] detector_dac
.ends
"""


def reference_edges(cycles, first=FIRST_EDGE, period=REFERENCE_PERIOD, step_edge=None, step=0.0):
    """Start times of the reference's rising edges; edges from step_edge on are delayed by step."""
    edges = first + period * np.arange(cycles)
    if step_edge is not None:
        edges[step_edge:] += step
    return edges


def reference_source(edges, vdd, period=REFERENCE_PERIOD, edge=REFERENCE_EDGE):
    points = [(0.0, 0.0)]
    for start in edges:
        points += [(start, 0.0), (start + edge, vdd), (start + period / 2, vdd), (start + period / 2 + edge, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def fine_steps(edges, window=FINE_WINDOW, step=FINE_STEP):
    # Every corner of a PWL source is a breakpoint, so a flat source with corners every 0.25 ps around
    # each reference edge keeps the time step fine where the detector and the injection act.
    count = int(round(window / step))
    offsets = step * np.arange(-count, count + 1)
    times = (edges[:, None] + offsets[None, :]).ravel()
    return " ".join(f"{t:.7e} 0" for t in times)


def deck(vvp, vdd, res_factor, cap_factor, edges, blocks, stop, preset_code=PRESET_CODE):
    preset_voltage = preset_code * blocks.lsb
    return f"""liemdll behavioural loop, N = {N}
.param vdd={vdd:g} res_factor={res_factor:g} cap_factor={cap_factor:g}
{ring_model(blocks, vdd, N)}
{dac_model(blocks, vdd)}
{refgate_model(vdd)}
{divider_model(N, blocks.divider_delay, vdd)}
{detector_model(blocks.detector_delay, vdd)}

* reference through 50 ohm, with a phase step
Vreference reference 0 PWL({reference_source(edges, vdd)})
Rreference reference ref_r 50
Creference ref_r 0 20e-15
Vresolution resolution 0 PWL(0 0 {fine_steps(edges)})
Vreset rst_n 0 PWL(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + REFERENCE_EDGE:g} {vdd:g})

* loop
Xdac code6 code5 code4 code3 code2 code1 code0 relock vctrl dac_model
Xring vctrl ref_g out ahead ring_model
Xgate ref_r sel ref_g refgate_model
Xdivider out ref_r run sel miss div_out divider_model
Xdetector ref_g ahead early detector_model
{logic_lines(vvp, vdd)}
* The cycle count has no DC solution, so the run starts from initial conditions, with the filter node
* at the preset code. Gear damps the track-and-hold nodes, whose 20 fs time constant is far below the step.
.ic v(vctrl)={preset_voltage:g} v(xdac.dac)={preset_voltage:g}
.options method=gear maxord=2 interp

.control
tran 10p {stop:g} 0 {MAX_STEP:g} uic
wrdata loop_behavioural.txt v(xring.start) v(xring.cycles) v(sel) v(ref_r)
.endc
.end
"""


def read_trace(path):
    """Rows of the logic's per-edge trace as integer columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing logic trace {path}")
    columns = ["time_ps", "early", "miss", "integrator_code", "gain", "dac_code", "relock", "run", "inj_en", "decide"]
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != columns:
            raise SimulationError(f"garbled logic trace header in {path}")
        rows = []
        for line in reader:
            if len(line) != len(columns):
                raise SimulationError(f"garbled logic trace line {line} in {path}")
            try:
                rows.append({name: int(value) for name, value in zip(columns, line)})
            except ValueError as error:
                raise SimulationError(f"garbled logic trace line {line} in {path}") from error
    if not rows:
        raise SimulationError(f"empty logic trace {path}")
    return rows


def cycle_log(trace, edges, time, start, cycles, n=N):
    """One row per reference edge after the release: the decision taken at that edge, the integrator code
    it produced, and the error of the ring's free-running Nth edge against it (negative when early)."""
    times = np.array([row["time_ps"] for row in trace]) * 1e-12
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0) or np.any(times - edges[np.maximum(index, 0)] > REFERENCE_PERIOD / 2):
        raise SimulationError("logic trace edges do not follow the reference")
    by_edge = {int(edge): row for edge, row in zip(index, trace)}
    running = [edge for edge, row in by_edge.items() if row["run"]]
    if not running:
        raise SimulationError("the logic never released the ring")
    # run leaves the logic half a cycle before the edge that restarts the ring, so the first edge whose trace
    # line shows it is the restart edge, and the next one is the first framed injection
    release = min(running)

    # the cycle count at each injection, read in the middle of the following cycle
    middle = np.interp(edges + REFERENCE_PERIOD / 2, time, start)
    before = np.interp(edges - REFERENCE_PERIOD / 8, time, cycles)
    at_edge = np.interp(edges, time, cycles)
    frequency = (at_edge - before) / (REFERENCE_PERIOD / 8)

    log = []
    for edge in range(release + 1, len(edges) - 1):
        row = by_edge.get(edge + 1)
        if row is None or edges[edge] + REFERENCE_PERIOD / 2 > time[-1]:
            break
        advance = middle[edge] - middle[edge - 1]
        log.append({
            "cycle": edge - release,
            "edge": edge,
            "decision": "miss" if row["miss"] else ("early" if row["early"] else "late"),
            "early": row["early"],
            "code": row["integrator_code"] / 256,
            "gain": row["gain"],
            "error_ps": (n - advance) / frequency[edge] * 1e12,
        })
    if not log:
        raise SimulationError("no reference cycle after the release")
    return log


def lock_figures(log):
    """locked, final_code and settle_cycles from a cycle log; settle_cycles is None if never settled."""
    if len(log) < LOCK_WINDOW:
        raise SimulationError(f"only {len(log)} cycles, {LOCK_WINDOW} needed to judge lock")
    errors = np.array([row["error_ps"] for row in log], dtype=float)
    if not np.all(np.isfinite(errors)):
        raise SimulationError("non-finite phase error in the cycle log")
    window = log[-LOCK_WINDOW:]
    decisions = [row["decision"] for row in window]
    integers = [int(np.floor(row["code"])) for row in window]
    locked = (np.all(np.abs(errors[-LOCK_WINDOW:]) <= LOCK_ERROR_PS)
              and "early" in decisions and "late" in decisions
              and longest_run(decisions) <= LONGEST_RUN
              and max(integers) - min(integers) <= CODE_SPAN)
    outside = np.nonzero(np.abs(errors) > LOCK_ERROR_PS)[0]
    if outside.size == 0:
        settle = log[0]["cycle"]
    elif outside[-1] == len(log) - 1:
        settle = None
    else:
        settle = log[outside[-1] + 1]["cycle"]
    return {"locked": int(locked), "final_code": log[-1]["code"], "settle_cycles": settle}


def write_log(path, log):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["cycle", "edge", "decision", "early", "code", "gain", "error_ps"])
        writer.writeheader()
        for row in log:
            writer.writerow({**row, "code": f"{row['code']:.6f}", "error_ps": f"{row['error_ps']:.3f}"})


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def settling_run(folder, vdd, res_factor, cap_factor, blocks, preset_code, gain, hold_cycles, step_edge, step,
                 cycles, simulator=None):
    """One behavioural run from a preset code and gain with a reference phase step; returns the cycle log,
    the waveforms and the reference edges."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edges = reference_edges(cycles + 1, step_edge=step_edge, step=step)
    stop = edges[-1] + REFERENCE_PERIOD / 2
    trace = folder / "logic_trace.csv"
    trace.unlink(missing_ok=True)
    vvp = compile_logic(folder, {"BAND": 0, "CODE": int(round(preset_code * 256)), "GAIN": gain,
                                 "P": P, "S": S, "HOLD_CYCLES": hold_cycles}, trace=trace, simulator=simulator)
    check_log(spice.run(deck(vvp, vdd, res_factor, cap_factor, edges, blocks, stop, preset_code),
                        "loop_behavioural", folder))
    waves = spice.read_wrdata(folder / "loop_behavioural.txt")
    log = cycle_log(read_trace(trace), edges, waves["time"], waves["v(xring.start)"], waves["v(xring.cycles)"])
    return log, waves, edges


def main():
    parser = argparse.ArgumentParser(description="behavioural closed loop with the logic in d_cosim")
    parser.add_argument("--gain", type=int, default=PRESET_GAIN, help="initial gain index, 0 is 8 codes")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles to run")
    parser.add_argument("--simulator", choices=SIMULATORS, default=None,
                        help=f"simulator behind d_cosim, ${SIMULATOR_VARIABLE} or verilator by default")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "loop_behavioural")
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    res_factor = float(os.environ.get("SIGNOFF_RES_FACTOR", "1.0"))
    cap_factor = float(os.environ.get("SIGNOFF_CAP_FACTOR", "1.0"))
    cpu_before = child_cpu_seconds()
    log, _, _ = settling_run(folder, vdd, res_factor, cap_factor, Blocks(), PRESET_CODE, arguments.gain, HOLD_CYCLES,
                             HOLD_CYCLES + STEP_AFTER_RELEASE, PHASE_STEP, arguments.cycles, arguments.simulator)
    cpu_seconds = child_cpu_seconds() - cpu_before
    write_log(folder / "loop_behavioural_cycles.csv", log)
    figures = lock_figures(log)

    print(f"locked = {figures['locked']}")
    print(f"final_code = {figures['final_code']:.4f}")
    if figures["settle_cycles"] is not None:
        print(f"settle_cycles = {figures['settle_cycles']}")
    print(f"cpu_seconds = {cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        print(f"loop_behavioural: {error}", file=sys.stderr)
        sys.exit(1)
