import argparse
import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import bandwidth, parameters
from sim import measure, ring

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "liemdll_model.sv"
BENCH = ROOT / "tests" / "rtl" / "model_lock_tb.sv"
BENCH_INCLUDES = ROOT / "tests" / "rtl"
CASES = ROOT / "tests" / "cases"
REFERENCE_GHZ = 0.25
# as the loop bench's settling run: the plan's band trial code, 2 codes fast at 1 code a decision, the reference
# 40 ps late at the first framed injection
BAND_TRIAL_CODE = ring.BAND_TRIAL_CODE
START_OFFSET_CODES = 2.0
START_GAIN = 3
STEP_PS = 40.0
CYCLES = 96
WINDOW_CYCLES = 16
TRACKING_GAIN = bandwidth.tracking_gain()
ERROR_LIMIT_PS = 5.0
COLUMNS = ["cycle", "error_ps", "margin_ps", "select_timed", "miss", "gain", "code", "dac_code", "frequency_ghz"]
BUILD_ATTEMPTS = 2
VERILATOR_OPTIONS = ["--binary", "--timing", "--assert", "--sched-zero-delay", "-Wno-TIMESCALEMOD"]


class BenchError(RuntimeError):
    pass


def include_dir(corner):
    return ROOT / "model" / corner


def tuning_table(include, corner):
    """The tuning table that a model bench run copied beside its include, else the tuning bench's table from which
    the older includes were made."""
    beside = Path(include) / "tuning.csv"
    return beside if beside.is_file() else CASES / f"tuning_{corner}.csv"


def logic_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def build(top, sources, include, parameters_by_name, folder, includes=()):
    """Verilator binary of a bench with its model include folder and top-level parameters."""
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    include = Path(include)
    if not (include / "liemdll_parameters.svh").is_file():
        raise BenchError(f"no liemdll_parameters.svh in {include}")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = [f"-G{name}={value}" for name, value in parameters_by_name.items()]
    command = ["verilator", *VERILATOR_OPTIONS, f"-I{include}", f"-I{MODEL.parent}",
               *[f"-I{folder_name}" for folder_name in includes], "--top-module", top,
               *options, "-Mdir", str(folder), "-o", top, *map(str, sources)]
    binary = folder / top
    # One build in a CI run of the unit tests ended with no binary, an empty stderr and a clean compile log, and
    # passed when run again, so a build that fails that way is made once more from a clean folder.
    for attempt in range(BUILD_ATTEMPTS):
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode == 0 and binary.is_file():
            return binary
        if done.stderr.strip():
            break
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
    raise BenchError(f"verilator failed on {top} with exit code {done.returncode}: "
                     + (done.stderr.strip() or done.stdout.strip())[-2000:])


def simulate(binary, timeout=600, arguments=()):
    try:
        done = subprocess.run([str(binary), *arguments], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{binary.name} ran over {timeout} s") from error
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise BenchError(f"{binary.name} exit code {done.returncode}: {text[-2000:]}")
    return text


def read_cycles(text):
    """Rows of the bench's per-injection lines and the model's check count."""
    lines = text.splitlines()
    try:
        start = lines.index(",".join(COLUMNS))
    except ValueError as error:
        raise BenchError("the bench printed no cycle header") from error
    rows = []
    for line in lines[start + 1:]:
        if not re.match(r"^\d+,", line):
            continue
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise BenchError(f"garbled cycle line {line!r}")
        try:
            row = {name: float(value) for name, value in zip(COLUMNS, fields)}
        except ValueError as error:
            raise BenchError(f"garbled cycle line {line!r}") from error
        if not all(np.isfinite(list(row.values()))):
            raise BenchError(f"non-finite value in {line!r}")
        rows.append(row)
    checks = re.findall(r"^check_failures = (\d+)$", text, re.MULTILINE)
    if not checks:
        raise BenchError("the bench printed no check_failures")
    if not rows:
        raise BenchError("the bench printed no cycle")
    return rows, int(checks[-1])


def settle_cycle(errors, limit=ERROR_LIMIT_PS):
    """First cycle (from 1) from which every error stays within limit; None if the last one does not."""
    outside = np.nonzero(np.abs(np.asarray(errors, dtype=float)) > limit)[0]
    if outside.size == 0:
        return 1
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1]) + 2


def verdict(rows, lock_code, check_failures, window=WINDOW_CYCLES):
    """The loop bench's lock test over the last window cycles, and no failed model check. The model's rows carry
    no detector decision, so the two decision checks are left out here."""
    column = {name: np.array([row[name] for row in rows]) for name in COLUMNS}
    locked, checks, figures = measure.lock_verdict(
        column["error_ps"] * 1e-12, column["miss"], column["margin_ps"] * 1e-12, column["gain"], column["code"],
        lock_code, None, window=window, max_error_s=ERROR_LIMIT_PS * 1e-12, tracking_gain=TRACKING_GAIN)
    checks["model_checks"] = check_failures == 0
    reached = np.nonzero(column["gain"] == TRACKING_GAIN)[0]
    figures["tracking_cycle"] = int(column["cycle"][reached[0]]) if reached.size else None
    figures["settle_cycle"] = settle_cycle(column["error_ps"])
    return bool(locked and checks["model_checks"]), checks, figures


def include_units(path):
    """DAC units at every code as the include holds them."""
    text = Path(path).read_text()
    block = re.search(r"DacUnits \[128\] = '\{(.*?)\};", text, re.DOTALL)
    if not block:
        raise BenchError(f"no DacUnits in {path}")
    units = [float(value) for value in re.findall(r"[-+0-9.eE]+", block.group(1))]
    if len(units) != parameters.CODES:
        raise BenchError(f"{len(units)} DAC units in {path}")
    return units


def operating_point(table, corner, n, include):
    """Band by the plan's rule (the slowest band above the target at the trial code) and the code at which it
    runs at n times the reference, from the same table and DAC units as the model."""
    settings = parameters.corner_settings(corner)
    tuning = parameters.Tuning(parameters.read_tuning(table, corner), settings["temperature"],
                               include_units(Path(include) / "liemdll_parameters.svh"))
    target = n * REFERENCE_GHZ
    above = [band for band in range(parameters.BANDS) if tuning.frequency(band, BAND_TRIAL_CODE) > target]
    if not above:
        raise BenchError(f"no band reaches {target} GHz at code {BAND_TRIAL_CODE}")
    band = max(above)
    return band, tuning.code_for(band, target)


def run_lock(corner, folder, n=20, gain_scale=1.0, start_offset=START_OFFSET_CODES, start_gain=START_GAIN,
             step_ps=STEP_PS, cycles=CYCLES, table=None, include=None, step_cycle=1):
    include = include or include_dir(corner)
    table = table or tuning_table(include, corner)
    band, lock_code = operating_point(table, corner, n, include)
    p, s = divmod(n, 4)
    if s > p:
        raise BenchError(f"N = {n} has S above P")
    bench_parameters = {"BAND": band, "CODE": int(round((lock_code + start_offset) * 256)), "GAIN": start_gain,
                        "P": p, "S": s, "STEP_PS": f"{step_ps:.6g}",
                        "STEP_CYCLE": step_cycle, "CYCLES": cycles, "GAIN_SCALE": f"{gain_scale:.6g}",
                        "GAIN_CENTER": f"{lock_code:.6g}"}
    if not 0 <= bench_parameters["CODE"] < 128 * 256:
        raise BenchError(f"start code {lock_code + start_offset:.3f} outside the DAC")
    binary = build("model_lock_tb", [*logic_sources(), MODEL, BENCH], include, bench_parameters, folder,
                   includes=[BENCH_INCLUDES])
    text = simulate(binary)
    (Path(folder) / "model_lock.log").write_text(text)
    rows, check_failures = read_cycles(text)
    with open(Path(folder) / "model_lock_cycles.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    locked, checks, figures = verdict(rows, lock_code, check_failures)
    return {"band": band, "lock_code": lock_code, "locked": locked, "checks": checks, "figures": figures,
            "rows": rows, "check_failures": check_failures}


def main():
    parser = argparse.ArgumentParser(description="the logic started from its override, closed around the loop model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--n", type=int, default=20)
    parser.add_argument("--gain-scale", type=float, default=1.0, help="ring gain against the table's")
    parser.add_argument("--start-offset", type=float, default=START_OFFSET_CODES, help="codes above the lock code")
    parser.add_argument("--start-gain", type=int, default=START_GAIN, help="gain index, 0 is 8 codes")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="reference step at the first injection")
    parser.add_argument("--step-cycle", type=int, default=1, help="framed injection that the step reaches")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--include", help="folder of liemdll_parameters.svh, model/CORNER by default")
    parser.add_argument("--table", help="tuning table, tuning.csv beside the include or else tests/cases/tuning_CORNER.csv")
    parser.add_argument("--folder", help="build and run folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or ROOT / "build" / "model_lock" / arguments.corner)
    result = run_lock(arguments.corner, folder, arguments.n, arguments.gain_scale, arguments.start_offset,
                      arguments.start_gain, arguments.step_ps, arguments.cycles, arguments.table, arguments.include,
                      arguments.step_cycle)
    for row in result["rows"]:
        print(f"cycle {int(row['cycle']):3d}: error {row['error_ps']:+9.3f} ps, margin {row['margin_ps']:8.3f} ps, "
              f"{'miss, ' if row['miss'] else ''}{'select-timed, ' if row['select_timed'] else ''}"
              f"gain {int(row['gain'])}, code {row['code']:.4f}, DAC {int(row['dac_code'])}", file=sys.stderr)
    figures = result["figures"]
    print(f"band = {result['band']}")
    print(f"lock_code = {result['lock_code']:.4f}")
    print(f"locked = {int(result['locked'])}")
    print(f"worst_error_ps = {figures['worst_error_ps']:.3f}")
    print(f"code_offset = {figures['code_offset']:.4f}")
    print(f"misses = {figures['misses']}")
    if figures["tracking_cycle"] is not None:
        print(f"tracking_cycle = {figures['tracking_cycle']}")
    if figures["settle_cycle"] is not None:
        print(f"settle_cycle = {figures['settle_cycle']}")
    print(f"check_failures = {result['check_failures']}")
    print("checks: " + ", ".join(f"{name} {'pass' if passed else 'fail'}" for name, passed in result["checks"].items()),
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, parameters.ParameterError, measure.MeasurementError) as error:
        print(f"model lock: {error}", file=sys.stderr)
        sys.exit(1)
