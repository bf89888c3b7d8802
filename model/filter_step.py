import argparse
import sys
from pathlib import Path

import numpy as np

from sim import spice
from sim.measure import MeasurementError

CODE_BITS = 7
FIRST_CODE = 60
SECOND_CODE = 68
STEP_S = 40e-9
STOP_S = 160e-9
EDGE_S = 20e-12
MAX_STEP_S = 50e-12
NODES = ("vn", "vp")


def time_constant(t, v, step_time):
    """Time from step_time until v has made 1 - 1/e of its move to its last value."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4 or not np.all(np.isfinite(v)):
        raise MeasurementError("need a finite waveform of at least four points")
    if not t[0] < step_time < t[-1]:
        raise MeasurementError("the step lies outside the waveform")
    start = float(np.interp(step_time, t, v))
    final = float(v[-1])
    move = final - start
    tail = v[t > t[-1] - 0.1 * (t[-1] - step_time)]
    if abs(move) == 0 or np.ptp(tail) > 0.02 * abs(move):
        raise MeasurementError("the node did not settle after the step")
    level = start + (1 - np.exp(-1)) * move
    after = t >= step_time
    crossed = np.nonzero((v[after] - level) * np.sign(move) >= 0)[0]
    if crossed.size == 0:
        raise MeasurementError("the node never reached 1 - 1/e of its move")
    k = np.nonzero(after)[0][crossed[0]]
    if k == 0:
        return 0.0
    fraction = (level - v[k - 1]) / (v[k] - v[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]) - step_time)


def code_sources(vdd, first=FIRST_CODE, second=SECOND_CODE):
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        before = vdd * (first >> bit & 1)
        after = vdd * (second >> bit & 1)
        lines.append(f"Vcode{bit} code{bit} 0 PWL(0 {before:g} {STEP_S:.4e} {before:g} "
                     f"{STEP_S + EDGE_S:.4e} {after:g})")
    return "\n".join(lines)


def deck(header, netlist, vdd, relock, first=FIRST_CODE, second=SECOND_CODE):
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    return f"""dac filter step, relock {relock}
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 {relock * vdd:g}
{code_sources(vdd, first, second)}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {codes} vn vp idac
Cnbias nbias 0 {{wire_cap*cap_factor}}
.options rshunt=1e9
.control
tran 10p {STOP_S:g} 0 {MAX_STEP_S:g}
wrdata filter_step.txt v(vn) v(vp)
.endc
.end
"""


def measure_folder(folder, out, vdd):
    return measure(Path(folder) / "header.spice", Path(folder) / "cells.spice", out, vdd)


def measure(header, netlist, out, vdd, relocks=(0, 1)):
    """Time constants of vn and vp after the code step, with the resistor in (relock 0) and bypassed (relock 1)."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise spice.SimulationError(f"missing {path}")
    figures = {}
    for relock in relocks:
        run = Path(out) / f"relock{relock}"
        spice.run(deck(header, netlist, vdd, relock), "filter_step", run)
        waves = spice.read_wrdata(run / "filter_step.txt")
        figures[relock] = {node: time_constant(waves["time"], waves[f"v({node})"], STEP_S) for node in NODES}
    return figures


def main():
    parser = argparse.ArgumentParser(description="time constant of the DAC filter with the resistor and bypassed")
    parser.add_argument("folder", help="a sign-off bench folder holding header.spice and cells.spice")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args()
    figures = measure_folder(arguments.folder, arguments.out, arguments.vdd)
    for relock, nodes in figures.items():
        name = "bypass" if relock else "filter"
        for node, tau in nodes.items():
            print(f"{name}_{node}_ns = {tau * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        print(f"filter_step: {error}", file=sys.stderr)
        sys.exit(1)
