import os
import re
import shutil
import subprocess
from pathlib import Path

from sim.spice import ROOT, SimulationError

SOURCES = [ROOT / "rtl" / name for name in (
    "liemdll_integrator.sv", "liemdll_dsm.sv", "liemdll_divider_counter.sv", "liemdll_band_search.sv",
    "liemdll_lock_detect.sv", "liemdll_registers.sv", "liemdll_sequencer.sv", "liemdll_ctrl.sv")]
# the bench's own wrapper holds the presets, the frozen integrator, the trace writer and done
WRAPPER = ROOT / "benches" / "liemdll_cosim.sv"
# d_cosim entry points of the Verilator build
SHIM = ROOT / "benches" / "liemdll_cosim_verilator.cpp"
TOP = "liemdll_cosim"

SIMULATORS = ("verilator", "icarus")
# the simulator behind d_cosim unless a caller names one
SIMULATOR_VARIABLE = "LOGIC_SIMULATOR"

# port order of the wrapper's two vectors, most significant bit first
INPUTS = ["ref_r", "rst_n", "early", "miss", "div_out"]
OUTPUTS = ["code6", "code5", "code4", "code3", "code2", "code1", "code0", "band2", "band1", "band0",
           "p2", "p1", "p0", "s1", "s0", "relock", "run", "hold", "inj_en", "done"]

# the wrapper's configuration writes take 11 reference cycles of the hold
MIN_HOLD_CYCLES = 12
PARAMETERS = {"BAND": (0, 7), "CODE": (0, 2**15 - 1), "GAIN": (0, 11), "P": (0, 7), "S": (0, 3),
              "HOLD_CYCLES": (MIN_HOLD_CYCLES, 266), "FREEZE": (0, 1), "FREEZE_EDGES": (0, 255), "FREE_RUN": (0, 1),
              "LIVE_START": (0, 1),
              "DONE_CYCLES": (1, 255), "COARSE_PS": (0, 2**31 - 1), "COARSE_GAIN": (0, 11)}

STARTED = "liemdll_cosim: logic running"
# ngspice carries on without the logic when vvp fails, so its messages are looked for in the log
FAILURES = [r"unable to open input file", r"syntax error", r"^\s*fatal", r"icarus shim failed", r"time reversal",
            r"vvp error", r"%Error", r"%Fatal", r"%Warning", r"cannot load", r"undefined symbol"]

BRIDGE_EDGE = 10e-12
LOGIC_DELAY = 10e-12


def simulator_choice(simulator=None):
    """The named simulator, else the one in $LOGIC_SIMULATOR, else Verilator."""
    simulator = simulator or os.environ.get(SIMULATOR_VARIABLE) or SIMULATORS[0]
    if simulator not in SIMULATORS:
        raise SimulationError(f"unknown logic simulator {simulator!r}, not one of {', '.join(SIMULATORS)}")
    return simulator


def checked_parameters(parameters, trace):
    """(name, value) pairs of the wrapper's parameters, the trace path last as a quoted string."""
    pairs = []
    for name, value in parameters.items():
        if name not in PARAMETERS:
            raise SimulationError(f"unknown logic parameter {name}")
        low, high = PARAMETERS[name]
        if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
            raise SimulationError(f"logic parameter {name} = {value!r} outside {low} to {high}")
        pairs.append((name, str(value)))
    if trace is not None:
        trace = Path(trace).resolve()
        if any(mark in str(trace) for mark in "\"'\\"):
            raise SimulationError(f"unusable trace path {trace}")
        pairs.append(("TRACE", f'"{trace}"'))
    return pairs


def sources():
    paths = [*SOURCES, WRAPPER]
    for path in paths:
        if not Path(path).is_file():
            raise SimulationError(f"missing logic source {path}")
    return [str(path) for path in paths]


def compile_icarus(folder, pairs):
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    output = folder.resolve() / f"{TOP}.vvp"
    output.unlink(missing_ok=True)
    options = [f"-P{TOP}.{name}={value}" for name, value in pairs]
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", TOP, *options, *sources()],
                          capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise SimulationError("iverilog failed: " + (done.stderr.strip() or done.stdout.strip()))
    return output


def ngspice_headers():
    """Folder holding ngspice/cosim.h, installed beside the vlnggen script."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(ngspice).resolve().parent.parent / "share" / "ngspice" / "scripts" / "src"
    if not (folder / "ngspice" / "cosim.h").is_file():
        raise SimulationError(f"no ngspice/cosim.h under {folder}")
    return folder


def compile_verilator(folder, pairs):
    # The model is built as `ngspice vlnggen` builds it, with the shim of this project in place of the stock one
    # (doc/notes/logic-verilator-cosim.md).
    for tool in ("verilator", "g++"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    if not SHIM.is_file():
        raise SimulationError(f"missing logic source {SHIM}")
    folder = folder.resolve()
    build = folder / f"{TOP}_verilator"
    if build.exists():
        shutil.rmtree(build)
    output = folder / f"{TOP}.so"
    output.unlink(missing_ok=True)
    arguments = folder / f"{TOP}_verilator.args"
    # Verilator's option file takes a string parameter in single quotes, as a shell would
    arguments.write_text("".join(f"-G{name}='{value}'\n" if value.startswith('"') else f"-G{name}={value}\n"
                                 for name, value in pairs))
    prefix = "Vliemdll_cosim"
    done = subprocess.run(["verilator", "--cc", "--build", "--build-jobs", "2", "--timing", "--prefix", prefix,
                           "--Mdir", str(build), "--top-module", TOP, "--timescale", "1ps/1ps",
                           "-CFLAGS", "-fpic", "-CFLAGS", f"-I{ngspice_headers()}", "-f", str(arguments),
                           *sources(), str(SHIM)], capture_output=True, text=True)
    (folder / f"{TOP}_verilator.log").write_text(done.stdout + done.stderr)
    model, library = build / f"lib{prefix}.a", build / "libverilated.a"
    if done.returncode != 0 or not model.is_file() or not library.is_file():
        raise SimulationError("verilator failed: " + (done.stderr.strip() or done.stdout.strip())[-2000:])
    # the whole model archive, so that Cosim_setup, which nothing in it calls, is kept
    done = subprocess.run(["g++", "-shared", "-o", str(output), "-Wl,--whole-archive", str(model),
                           "-Wl,--no-whole-archive", str(library), "-pthread", "-latomic"],
                          capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise SimulationError("linking the Verilator model failed: " + (done.stderr.strip() or done.stdout.strip()))
    return output


def compile_logic(folder, parameters, trace=None, simulator=None):
    """Compile the logic for d_cosim with its presets; returns the vvp file (Icarus) or the shared library
    (Verilator)."""
    simulator = simulator_choice(simulator)
    pairs = checked_parameters(parameters, trace)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "icarus":
        return compile_icarus(folder, pairs)
    return compile_verilator(folder, pairs)


def logic_lines(compiled, vdd, nodes=None, name="logic"):
    """SPICE lines of the d_cosim instance with its bridges; nodes renames the analog nets. compiled is the vvp
    file or the shared library that compile_logic returned."""
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise SimulationError("unknown logic ports " + ", ".join(sorted(unknown)))
    compiled = Path(compiled)
    if not compiled.is_file():
        raise SimulationError(f"missing compiled logic {compiled}")
    if compiled.suffix == ".vvp":
        simulation = f'simulation="ivlng" sim_args=["{compiled.resolve()}"]'
    elif compiled.suffix == ".so":
        simulation = f'simulation="{compiled.resolve()}"'
    else:
        raise SimulationError(f"compiled logic {compiled} is neither a vvp file nor a shared library")
    analog_in = [nodes.get(port, port) for port in INPUTS]
    analog_out = [nodes.get(port, port) for port in OUTPUTS]
    digital_in = [f"{name}_{port}" for port in INPUTS]
    digital_out = [f"{name}_{port}" for port in OUTPUTS]
    return "\n".join([
        f".model {name}_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_EDGE:g} fall_delay={BRIDGE_EDGE:g}",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f".model {name}_model d_cosim {simulation} delay={LOGIC_DELAY:g}",
        f"a{name}_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] {name}_adc",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {name}_model",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(analog_out)}] {name}_dac",
        "",
    ])


def check_log(log):
    """Raise unless the logic started in d_cosim and reported no failure."""
    for pattern in FAILURES:
        hit = re.search(pattern, log, re.IGNORECASE | re.MULTILINE)
        if hit:
            line = log[log.rfind("\n", 0, hit.start()) + 1: log.find("\n", hit.end())]
            raise SimulationError(f"logic in d_cosim failed: {line.strip()}")
    if STARTED not in log:
        raise SimulationError("the logic never started in d_cosim")
