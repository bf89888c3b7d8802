import os
import re
import resource
import shutil
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# ngspice can abort a transient and still exit 0, so the log is read too
FATAL_PATTERNS = [
    r"simulation\(s\) aborted",
    r"timestep too small",
    r"^\s*error",
    r"could not find",
    r"unknown subckt",
    r"unable to find definition",
    r"no such vector",
    r"fatal",
    r"cannot open",
    r"unable to open input file",
    r"syntax error",
]


# KLU gives the loop deck's waveforms in about four fifths of the default solver's time, but it finds singular
# matrices in operating points and DC sweeps that the default solver passes, so the loop bench names it in its
# closed-loop deck alone and this stays off
KLU = False


class SimulationError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temp: float
    workdir: Path
    params: dict = field(default_factory=dict)


def corner_from_environment():
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR")
               if not os.environ.get(k)]
    if missing:
        raise SimulationError("not started by signoff: missing " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing input file {path}")
    params = {}
    for key in ("RES_FACTOR", "CAP_FACTOR", "WIRE_CAP"):
        value = os.environ.get("SIGNOFF_" + key)
        if value is None:
            raise SimulationError("missing SIGNOFF_" + key)
        params[key.lower()] = float(value)
    return Corner(
        name=os.environ.get("SIGNOFF_CORNER", "tt"),
        header=header,
        netlist=netlist,
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        workdir=Path(os.environ["SIGNOFF_DIR"]),
        params=params,
    )


def circuit(name):
    path = ROOT / "circuits" / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"missing circuit {path}")
    return path


def write_spiceinit(folder):
    if not OSDI.is_file():
        raise SimulationError(f"missing device model {OSDI}")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ngbehavior=hsa\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        f"osdi {OSDI}\n")


def run(deck, name, folder, timeout=3600):
    """Run one ngspice deck in batch mode and return the log text."""
    folder, deck_path, log_path = _prepared(deck, name, folder)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran over {timeout} s") from error
    return _checked_log(done.stdout + done.stderr, done.returncode, name, log_path)


def run_counted(deck, name, folder, timeout=3600):
    """As run, and the CPU seconds that the ngspice process used, read when it is reaped."""
    folder, deck_path, log_path = _prepared(deck, name, folder)
    outputs = [folder / f"{name}.stdout", folder / f"{name}.stderr"]
    killed = threading.Event()

    def kill():
        killed.set()
        process.kill()

    with outputs[0].open("w") as out, outputs[1].open("w") as err:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=out, stderr=err)
        timer = threading.Timer(timeout, kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    log = "".join(path.read_text() for path in outputs)
    for path in outputs:
        path.unlink()
    used = usage.ru_utime + usage.ru_stime
    try:
        if killed.is_set():
            log_path.write_text(log)
            raise SimulationError(f"{name}: ngspice ran over {timeout} s")
        return _checked_log(log, process.returncode, name, log_path), used
    except SimulationError as error:
        # a bench that goes on after a failed run still counts its time
        error.cpu_seconds = used
        raise


def _prepared(deck, name, folder):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    if KLU:
        title, _, body = deck.partition("\n")
        deck = f"{title}\n.option klu\n{body}"
    deck_path.write_text(deck)
    return folder, deck_path, folder / f"{name}.log"


def _checked_log(log, returncode, name, log_path):
    log_path.write_text(log)
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {returncode}, see {log_path}")
    for pattern in FATAL_PATTERNS:
        hit = re.search(pattern, log, re.IGNORECASE | re.MULTILINE)
        if hit:
            line = log[log.rfind("\n", 0, hit.start()) + 1: log.find("\n", hit.end())]
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    return log


def measures(log, names):
    """Values of .meas results printed in a log; a missing or failed one raises."""
    values = {}
    for name in names:
        hit = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not hit:
            raise SimulationError(f"measure {name} was not printed")
        values[name] = float(hit.group(1))
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"garbled waveform file {path}")
    return {name: data[:, i] for i, name in enumerate(names)}


def cpu_minutes():
    """User and system CPU minutes of the finished child processes, the simulators of a bench."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


class StageClock:
    """Logs the CPU minutes of the simulators that finished since the last stage ended.

    A simulator that runs across two stages counts in the stage in which it finished."""

    def __init__(self, log, clock=cpu_minutes):
        self.log = log
        self.clock = clock
        self.started = self.mark = clock()

    def end(self, name):
        now = self.clock()
        spent = now - self.mark
        if spent < 0:
            raise ValueError("the CPU clock ran backwards")
        self.log(f"stage {name}: {spent:.2f} CPU minutes")
        self.mark = now
        return spent

    def total(self):
        return self.clock() - self.started


def header_lines(corner):
    return f".include {corner.header}\n.include {corner.netlist}\n"
