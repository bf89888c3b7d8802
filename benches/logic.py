import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import lock, relock

ROOT = Path(__file__).resolve().parent.parent
LOOP_BENCH = ROOT / "tests" / "rtl" / "liemdll_loop_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "liemdll_reset_tb.sv"
CORNERS = ("tt", "ss", "ff")
LEAST_CHECKS = 5000


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """An integer figure printed as name = value, the last one if it appears more than once."""
    hits = re.findall(rf"^{re.escape(name)} = (-?\d+)$", text, re.MULTILINE)
    if not hits:
        raise LogicError(f"the bench printed no {name}")
    return int(hits[-1])


def failed_cases(text):
    """Names of the cases with a failed check, in order of first failure."""
    names = []
    for name in re.findall(r"^FAIL (\S+) at ", text, re.MULTILINE):
        if name not in names:
            names.append(name)
    return names


def loop_results(text):
    """failures, checks, worst relock and failed cases of one corner's run of the loop bench."""
    checks = figure(text, "checks")
    if checks < LEAST_CHECKS:
        raise LogicError(f"only {checks} checks ran")
    failures = figure(text, "failures")
    cases = failed_cases(text)
    if failures > 0 and not cases:
        raise LogicError(f"{failures} failures but no failed case named")
    return {"failures": failures, "checks": checks, "relock": worst_relock(text), "cases": cases}


def worst_relock(text):
    """The most relock cycles of the relock cases, None with the reason if a case gives no count."""
    try:
        traces = relock.read_traces(text)
    except relock.RelockError as error:
        raise LogicError(str(error)) from error
    try:
        counts = {name: relock.relock_cycles(rows)[0] for name, rows in traces.items()}
    except relock.RelockError as error:
        return None, str(error)
    return relock.worst(counts)[1], ""


def run_loop(corner, folder, sources=None):
    sources = sources or [*lock.logic_sources(), lock.MODEL, LOOP_BENCH]
    binary = lock.build("liemdll_loop_tb", sources, lock.include_dir(corner), {}, Path(folder) / corner)
    text = lock.simulate(binary, timeout=1800)
    (Path(folder) / corner / "loop.log").write_text(text)
    return loop_results(text)


def run_reset(folder, sources=None):
    """unknown_outputs of the reset test under Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    sources = sources or lock.logic_sources()
    output = Path(folder) / "reset.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(RESET_BENCH.parent), "-o", str(output), "-s",
                            "liemdll_reset_tb", *map(str, sources), str(RESET_BENCH)], capture_output=True, text=True)
    if built.returncode != 0:
        raise LogicError("iverilog failed on the reset test: " + (built.stderr or built.stdout).strip())
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise LogicError(f"the reset test stopped with exit code {done.returncode}")
    return figure(text, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description="the logic closed around the model at each corner, and the reset test")
    parser.add_argument("--folder", help="build and run folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        jobs = {corner: pool.submit(run_loop, corner, folder) for corner in CORNERS}
        results = {corner: job.result() for corner, job in jobs.items()}
    unknown = run_reset(folder)
    for corner, result in results.items():
        print(f"{corner}: {result['checks']} checks, failed cases: {', '.join(result['cases']) or 'none'}",
              file=sys.stderr)
        print(f"failures_{corner} = {result['failures']}")
        cycles, reason = result["relock"]
        if cycles is None:
            print(f"{corner}: no relock count, {reason}", file=sys.stderr)
        else:
            print(f"relock_cycles_{corner} = {cycles}")
    print(f"failures = {sum(result['failures'] for result in results.values())}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, lock.BenchError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
