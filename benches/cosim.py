import re
import shutil
import subprocess
from pathlib import Path

from sim.spice import ROOT, SimulationError

SOURCES = [ROOT / "rtl" / name for name in ("liemdll_integrator.sv", "liemdll_dsm.sv", "liemdll_ctrl.sv")]
# the bench's own wrapper holds the frozen integrator, the trace writer and done
WRAPPER = ROOT / "benches" / "liemdll_cosim.sv"
TOP = "liemdll_cosim"

# port order of the wrapper's two vectors, most significant bit first
INPUTS = ["ref_r", "rst_n", "early", "miss", "div_out"]
OUTPUTS = ["code6", "code5", "code4", "code3", "code2", "code1", "code0", "band2", "band1", "band0",
           "p2", "p1", "p0", "s1", "s0", "relock", "run", "hold", "inj_en", "done"]

PARAMETERS = {"BAND": (0, 7), "CODE": (0, 2**15 - 1), "GAIN": (0, 9), "P": (0, 7), "S": (0, 3),
              "HOLD_CYCLES": (0, 255), "FREEZE": (0, 1), "FREEZE_EDGES": (0, 255), "FREE_RUN": (0, 1),
              "DONE_CYCLES": (1, 255)}

STARTED = "liemdll_cosim: logic running"
# ngspice carries on without the logic when vvp fails, so its messages are looked for in the log
FAILURES = [r"unable to open input file", r"syntax error", r"^\s*fatal", r"icarus shim failed", r"time reversal",
            r"vvp error"]

BRIDGE_EDGE = 10e-12
LOGIC_DELAY = 10e-12


def compile_logic(folder, parameters, trace=None):
    """Compile the logic for d_cosim with its presets; returns the path of the vvp file."""
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    options = []
    for name, value in parameters.items():
        if name not in PARAMETERS:
            raise SimulationError(f"unknown logic parameter {name}")
        low, high = PARAMETERS[name]
        if not isinstance(value, int) or isinstance(value, bool) or not low <= value <= high:
            raise SimulationError(f"logic parameter {name} = {value!r} outside {low} to {high}")
        options.append(f"-P{TOP}.{name}={value}")
    if trace is not None:
        trace = Path(trace).resolve()
        if '"' in str(trace):
            raise SimulationError(f"unusable trace path {trace}")
        options.append(f'-P{TOP}.TRACE="{trace}"')
    output = folder.resolve() / f"{TOP}.vvp"
    sources = [str(path) for path in (*SOURCES, WRAPPER)]
    for source in sources:
        if not Path(source).is_file():
            raise SimulationError(f"missing logic source {source}")
    done = subprocess.run(["iverilog", "-g2012", "-o", str(output), "-s", TOP, *options, *sources],
                          capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise SimulationError("iverilog failed: " + (done.stderr.strip() or done.stdout.strip()))
    return output


def logic_lines(vvp, vdd, nodes=None, name="logic"):
    """SPICE lines of the d_cosim instance with its bridges; nodes renames the analog nets."""
    nodes = dict(nodes or {})
    unknown = set(nodes) - set(INPUTS) - set(OUTPUTS)
    if unknown:
        raise SimulationError("unknown logic ports " + ", ".join(sorted(unknown)))
    vvp = Path(vvp)
    if not vvp.is_file():
        raise SimulationError(f"missing compiled logic {vvp}")
    analog_in = [nodes.get(port, port) for port in INPUTS]
    analog_out = [nodes.get(port, port) for port in OUTPUTS]
    digital_in = [f"{name}_{port}" for port in INPUTS]
    digital_out = [f"{name}_{port}" for port in OUTPUTS]
    return "\n".join([
        f".model {name}_adc adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} "
        f"rise_delay={BRIDGE_EDGE:g} fall_delay={BRIDGE_EDGE:g}",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        f"t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g}",
        f'.model {name}_model d_cosim simulation="ivlng" sim_args=["{vvp.resolve()}"] delay={LOGIC_DELAY:g}',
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
