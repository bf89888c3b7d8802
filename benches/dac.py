import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.mismatch import SAMPLES, subckt_devices, threshold_offsets
from sim import spice
from sim.dac_table import BLOCK, CODES, LOWER_BITS, block_files, join_held, read_held, read_table
from sim.measure import MeasurementError

TABLE_CODES = (0, 16, 32, 64, 96, 127)
CODE_BITS = 7
# The upper bits are held for each block of 16 codes, so that no sweep passes through the thermometer
# decoder, whose outputs jump between two sweep points where no solution near the last one converges.
# Inside a block the lower bits ramp from one code to the next over SUBSTEPS sweep points: a switch
# gate that jumps does not converge either. With 4 substeps the three lowest blocks fell back to gmin
# stepping at 7, 7 and 3 of their points at ff (-40 C, seed 0), and blocks 3 to 7 at 18 to 23 of theirs for
# some seeds, which made a run up to seven times longer; 8 substeps took none. At tt 8 substeps cost half
# as much again in the upper blocks, where 4 fall back nowhere, so only cold corners take 8 in every block.
SUBSTEPS = 4
FINE_SUBSTEPS = 8
FINE_BLOCKS = 3
COLD_C = 0.0


def bit_level(count, bit):
    return f"(floor(({count})/{2 ** bit})-2*floor(({count})/{2 ** (bit + 1)}))"


def code_sources():
    count = "floor(v(lower)+1e-6)"
    share = f"(v(lower)-{count})"
    lines = ["Vlower lower 0 0"]
    lines += [f"Vcode{bit} code{bit} 0 0" for bit in range(CODE_BITS - 1, LOWER_BITS - 1, -1)]
    for bit in range(LOWER_BITS - 1, -1, -1):
        now, following = bit_level(count, bit), bit_level(f"{count}+1", bit)
        lines.append(f"Bcode{bit} code{bit} 0 V={{vdd}}*({now}+({following}-{now})*{share})")
    return "\n".join(lines)


def dac_devices(netlist_text):
    """Device paths of the bias and the DAC, in file order, with their fin counts."""
    devices = [(f"n.xbias.{name}", fins) for name, fins in subckt_devices(netlist_text, "bias")]
    devices += [(f"n.xidac.{name}", fins) for name, fins in subckt_devices(netlist_text, "idac")]
    return devices


def deck(corner, offsets=None, data="dac.txt"):
    alters = "\n".join(f"alter @{path}[delvtrand]={value:.6e}" for path, value in (offsets or {}).items())
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    sweeps = []
    for block, name in enumerate(block_files(data)):
        upper = block << LOWER_BITS
        sweeps += [f"alter @vcode{bit}[dc]={corner.vdd * (upper >> bit & 1):g}"
                   for bit in range(CODE_BITS - 1, LOWER_BITS - 1, -1)]
        substeps = FINE_SUBSTEPS if block < FINE_BLOCKS or corner.temp < COLD_C else SUBSTEPS
        sweeps += [f"dc Vlower 0 {BLOCK - 1} {1 / substeps}",
                   f"wrdata {name} v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)"]
    sweeps = "\n".join(sweeps)
    return f"""dac transfer
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 0
{code_sources()}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {codes} vn vp idac
Cnbias nbias 0 {{wire_cap*cap_factor}}
* Idle decoder and switch nodes float at -40 C, and an operating point may not converge without a
* path to ground. 1 Gohm takes about 0.3 nA, a thousandth of a unit.
.options rshunt=1e9
.control
save v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)
{alters}
{sweeps}
.endc
.end
"""


# The sweep of deck() stays as the reference. The standby gating puts a NAND and an inverter on each code input,
# whose outputs jump rail to rail within one sweep point, and ngspice falls back to gmin stepping at some 170
# points of a table. held_deck() steps the codes in a transient instead, each held for HOLD and read at its end.
# ngspice evaluates the BSIM-CMG devices at the last Newton iterate, with no predicted state to go back to, so
# after one failed Newton every shorter retry starts from a diverged iterate and the run stops on its time step.
# The corners of each edge keep the steps across it under about 8 ps. At ff (-40 C) a 30 ps edge in one piece stopped
# at every fourth code, and 60 ps in three pieces stopped seven times for seed 1.
HOLD = 100e-9
EDGE = 60e-12
SEGMENTS = 4
MAX_STEP = 10e-9
ORDER = list(range(CODES))
# A run may still stop at an edge now and then. The codes it held stand, and the next run starts from an
# operating point at the code that it did not reach.
STOPS = 6
# The output filter (20 kohm, 0.8 pF) sets the slowest settling, so each sample must move less than this
# over the last SETTLE of its hold.
SETTLE = 20e-9
DRIFT_LSB = 0.01
DRIFT_VOLTS = 50e-6


def held_sources(vdd, codes):
    """Code sources that hold the k-th of the codes from k * HOLD to (k + 1) * HOLD, the bits that change
    moving together over EDGE."""
    points = {bit: [(0.0, vdd * (codes[0] >> bit & 1))] for bit in range(CODE_BITS)}
    for k in range(1, len(codes)):
        for bit in range(CODE_BITS):
            old, new = vdd * (codes[k - 1] >> bit & 1), vdd * (codes[k] >> bit & 1)
            if new != old:
                points[bit] += [(k * HOLD + EDGE * j / SEGMENTS, old + (new - old) * j / SEGMENTS)
                                for j in range(SEGMENTS + 1)]
    lines = []
    for bit in range(CODE_BITS - 1, -1, -1):
        pairs = [f"{time:.6e} {level:g}" for time, level in points[bit]]
        chunks = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
        lines.append(f"Vcode{bit} code{bit} 0 PWL(" + "\n+ ".join(chunks) + ")")
    return "\n".join(lines)


def held_deck(corner, offsets=None, data="dac.txt", codes=None):
    codes = ORDER if codes is None else codes
    alters = "\n".join(f"alter @{path}[delvtrand]={value:.6e}" for path, value in (offsets or {}).items())
    pins = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    return f"""dac transfer, codes held in turn
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 0
{held_sources(corner.vdd, codes)}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {pins} vn vp idac
Cnbias nbias 0 {{wire_cap*cap_factor}}
* Idle decoder and switch nodes float at -40 C, and an operating point may not converge without a
* path to ground. 1 Gohm takes about 0.3 nA, a thousandth of a unit.
.options rshunt=1e9 method=gear
.control
save v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)
{alters}
tran {EDGE / 10:.3e} {len(codes) * HOLD:.6e} 0 {MAX_STEP:.3e}
wrdata {data} v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)
.endc
.end
"""


def stopped_on_time_step(folder, name):
    """Whether a failed run stopped on its time step, the one failure after which its held codes stand."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and re.search(r"timestep too small", log.read_text(), re.IGNORECASE) is not None


def settled(table, drift):
    """Raises unless every sample moved less than the drift limits over the last SETTLE of its hold."""
    lsb = (table["current"][-1] - table["current"][0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError("the current does not rise from code 0 to the top code")
    moving = np.abs(drift["current"]) / lsb
    if moving.max() > DRIFT_LSB:
        raise MeasurementError(f"code {int(np.argmax(moving))} still moved {moving.max():.4f} LSB at the end of its hold")
    for name in ("vn", "vp"):
        if np.abs(drift[name]).max() > DRIFT_VOLTS:
            worst = int(np.argmax(np.abs(drift[name])))
            raise MeasurementError(f"{name} still moved {drift[name][worst] * 1e3:.4f} mV at the end of the hold of code {worst}")
    return {"current_lsb": float(moving.max()), "vn_volts": float(np.abs(drift["vn"]).max()),
            "vp_volts": float(np.abs(drift["vp"]).max())}


def held_table(corner, folder, offsets=None, name="dac"):
    """The table of every code from held runs, the CPU seconds of the runs, and their count."""
    parts, drifts, seconds, start = [], [], 0.0, 0
    for run in range(STOPS + 1):
        part = name if start == 0 else f"{name}_from{start}"
        codes = ORDER[start:]
        try:
            _, used = spice.run_counted(held_deck(corner, offsets, f"{part}.txt", codes), part, folder)
        except spice.SimulationError as error:
            seconds += getattr(error, "cpu_seconds", 0.0)
            if not stopped_on_time_step(folder, part):
                raise
            stopped = True
        else:
            seconds += used
            stopped = False
        table, drift = read_held(Path(folder) / f"{part}.txt", codes, HOLD, SETTLE)
        if not stopped and table["code"].size < len(codes):
            raise MeasurementError(f"{part} ran to its end but holds {table['code'].size} of its {len(codes)} codes")
        parts.append(table)
        drifts.append(drift)
        start += table["code"].size
        if start == CODES:
            order = np.argsort(np.concatenate([part["code"] for part in parts]))
            drift = {column: np.concatenate([part[column] for part in drifts])[order] for column in drifts[0]}
            table = join_held(parts)
            return table, settled(table, drift), seconds, run + 1
    raise MeasurementError(f"{name}: the runs stopped {STOPS + 1} times and held {start} of the {CODES} codes")


def step_errors(currents):
    """Signed step errors in LSB (step over the mean LSB, less 1) and the smallest step in LSB, of one table."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise MeasurementError(f"need {CODES} finite currents")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError("the current does not rise from code 0 to the top code")
    steps = np.diff(currents) / lsb
    return steps - 1.0, float(steps.min())


def statistics(tables):
    """Sample sigma of the signed step errors over every transition of every table, and the smallest step."""
    if len(tables) < 2:
        raise MeasurementError("need at least two current tables")
    errors, worst = [], []
    for currents in tables:
        error, smallest = step_errors(currents)
        errors.append(error)
        worst.append(smallest)
    errors = np.concatenate(errors)
    return {"sigma_lsb": float(errors.std(ddof=1)), "worst_lsb": float(min(worst)),
            "mean_error_lsb": float(errors.mean())}


def run_table(corner, folder, offsets=None, name="dac"):
    return held_table(corner, folder, offsets, name)[0]


def run_sweep_table(corner, folder, offsets=None, name="dac_sweep"):
    spice.run(deck(corner, offsets, f"{name}.txt"), name, folder)
    return read_table(os.path.join(folder, f"{name}.txt"))


def step_statistics(corner, seeds, folder):
    """Step sigma and the smallest step over the given seeds, seed k giving each bias and DAC device its
    threshold offset in file order."""
    devices = dac_devices(corner.netlist.read_text())
    tables, seconds, runs = [], 0.0, 0
    for seed in seeds:
        table, _, used, count = held_table(corner, folder, threshold_offsets(devices, seed), f"dac_seed{seed}")
        tables.append(table["current"])
        seconds += used
        runs += count
    return {**statistics(tables), "cpu_seconds": seconds, "runs": runs}


def nbias_gates(netlist_text):
    """Paths of the bias and DAC devices whose gate is nbias."""
    paths = []
    for cell in ("bias", "idac"):
        body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            raise MeasurementError(f"subcircuit {cell} is not in the netlist")
        for line in body.group(0).splitlines():
            fields = line.split()
            if len(fields) > 4 and re.match(r"^N\w*$", fields[0], re.IGNORECASE) and fields[2].lower() == "nbias":
                paths.append(f"n.x{cell}.{fields[0].lower()}")
    return paths


def nbias_capacitance(corner, folder, code=64):
    """Gate capacitance on nbias at one code: cgg of every stack device and of the bias output diode."""
    paths = nbias_gates(corner.netlist.read_text())
    if not paths:
        raise MeasurementError("no device on nbias")
    codes = " ".join(f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1))
    levels = "\n".join(f"Vcode{bit} code{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(CODE_BITS - 1, -1, -1))
    prints = "\n".join(f"print @{path}[cgg]" for path in paths)
    log = spice.run(f"""nbias capacitance
{spice.header_lines(corner)}
Vdd vdd 0 {{vdd}}
Vsleep sleep 0 0
Vrelock relock 0 0
{levels}
Xbias vdd 0 sleep nbias bias
Xidac vdd 0 sleep relock nbias {codes} vn vp idac
.control
op
{prints}
.endc
.end
""", "nbias_cap", folder)
    values = spice.measures(log, [f"@{path}[cgg]" for path in paths])
    return sum(values.values()), len(paths)


def main():
    corner = spice.corner_from_environment()
    folder = corner.workdir / "dac"
    folder.mkdir(parents=True, exist_ok=True)
    nominal = run_table(corner, folder)
    for code in TABLE_CODES:
        print(f"code {code:3d}: vn {nominal['vn'][code]:.4f} V vp {nominal['vp'][code]:.4f} V "
              f"nbias {nominal['nbias'][code]:.4f} V current {nominal['current'][code] * 1e6:.3f} uA "
              f"bias and DAC power {nominal['supply'][code] * corner.vdd * 1e6:.1f} uW",
              file=sys.stderr)
    error, smallest = step_errors(nominal["current"])
    capacitance, gates = nbias_capacitance(corner, folder)
    found = step_statistics(corner, range(SAMPLES), folder)
    print(f"dac_nominal_step_sigma_lsb = {error.std(ddof=1):.4f}")
    print(f"dac_nominal_worst_step_lsb = {smallest:.4f}")
    print(f"dac_unit_current_ua = {(nominal['current'][-1] - nominal['current'][0]) / (CODES - 1) * 1e6:.4f}")
    print(f"nbias_gate_cap_ff = {capacitance * 1e15:.1f}")
    print(f"dac_power_mid_code_uw = {nominal['supply'][64] * corner.vdd * 1e6:.1f}")
    print(f"dac_step_sigma_lsb = {found['sigma_lsb']:.4f}")
    print(f"dac_worst_step_lsb = {found['worst_lsb']:.4f}")
    used = os.times()
    print(f"dac bench: {gates} gates on nbias, cpu {used.children_user + used.children_system:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"dac bench failed: {error}", file=sys.stderr)
        sys.exit(1)
