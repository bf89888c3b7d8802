import re
import subprocess

import numpy as np
import pytest

from benches import cosim
from sim import spice
from sim.spice import ROOT, SimulationError

RTL = cosim.SOURCES
TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_logic_tb.sv"
WRAPPER_TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_cosim_tb.sv"


def figure(text, name):
    hit = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert hit, f"testbench printed no {name}"
    return int(hit.group(1))


def test_logic_testbench_passes(tmp_path):
    output = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(TESTBENCH.parent), "-o", str(output),
                            "-s", "liemdll_logic_tb", *map(str, RTL), str(TESTBENCH)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert "FAIL" not in text, text
    assert figure(text, "failures") == 0
    assert figure(text, "unknown_outputs") == 0
    assert figure(text, "checks") >= 80


def test_rtl_alone_lints_clean_and_holds_no_bench_code():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "liemdll_ctrl", *map(str, RTL)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (ROOT / "rtl").glob("*.sv")) == sorted(path.name for path in RTL)
    for path in RTL:
        text = path.read_text()
        for word in ("$fopen", "$fdisplay", "$display", "freeze", "force"):
            assert word not in text, f"{word} in {path.name}"


def test_wrapper_freezes_traces_and_signals_done(tmp_path):
    output = tmp_path / "wrapper_tb.vvp"
    trace = tmp_path / "trace.csv"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(output), "-s", "liemdll_cosim_tb",
                            f'-Pliemdll_cosim_tb.TRACE="{trace}"', *map(str, cosim.SOURCES), str(cosim.WRAPPER),
                            str(WRAPPER_TESTBENCH)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    assert done.returncode == 0 and "FAIL" not in text, text
    assert figure(text, "failures") == 0 and figure(text, "checks") >= 20
    lines = trace.read_text().splitlines()
    assert lines[0] == "time_ps,early,miss,integrator_code,gain,dac_code,relock,run,inj_en,decide"
    # two rising edges in reset and 26 after it
    assert len(lines) == 1 + 28
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]
    released = [row for row in rows if row["run"] == "1"]
    assert len(released) == 28 - 2 - 12
    assert {row["integrator_code"] for row in released} == {str(60 * 256 + 64)}
    assert {row["decide"] for row in rows} == {"0"}


# compile and SPICE lines

@pytest.mark.parametrize("simulator", cosim.SIMULATORS)
def test_compile_logic_builds(tmp_path, simulator):
    compiled = cosim.compile_logic(tmp_path, {"CODE": 60 * 256, "GAIN": 9, "HOLD_CYCLES": 12},
                                   trace=tmp_path / "t.csv", simulator=simulator)
    assert compiled.is_file() and compiled.parent == tmp_path.resolve()
    assert compiled.suffix == {"icarus": ".vvp", "verilator": ".so"}[simulator]


def test_simulator_choice(monkeypatch):
    monkeypatch.delenv(cosim.SIMULATOR_VARIABLE, raising=False)
    assert cosim.simulator_choice() == "verilator"
    assert cosim.simulator_choice("icarus") == "icarus"
    monkeypatch.setenv(cosim.SIMULATOR_VARIABLE, "icarus")
    assert cosim.simulator_choice() == "icarus"
    assert cosim.simulator_choice("verilator") == "verilator"
    for name in ("iverilog", "Verilator"):
        with pytest.raises(SimulationError):
            cosim.simulator_choice(name)
    monkeypatch.setenv(cosim.SIMULATOR_VARIABLE, "vcs")
    with pytest.raises(SimulationError):
        cosim.simulator_choice()


def test_sources_are_every_rtl_file():
    assert sorted(path.name for path in cosim.SOURCES) == sorted(path.name for path in (ROOT / "rtl").glob("*.sv"))


@pytest.mark.parametrize("parameters", [{"CODE": 2**15}, {"GAIN": 12}, {"BAND": -1}, {"GAIN": True},
                                        {"GAIN": 1.0}, {"N": 20}, {"HOLD_CYCLES": 11}, {"HOLD_CYCLES": 267}])
def test_compile_logic_rejects_bad_parameters(tmp_path, parameters):
    for simulator in cosim.SIMULATORS:
        with pytest.raises(SimulationError):
            cosim.compile_logic(tmp_path, parameters, simulator=simulator)


def test_compile_logic_rejects_a_quote_in_the_trace_path(tmp_path):
    with pytest.raises(SimulationError):
        cosim.compile_logic(tmp_path, {}, trace=tmp_path / "it's.csv", simulator="icarus")


def test_logic_lines_order_and_names(tmp_path):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("")
    lines = cosim.logic_lines(vvp, 0.7, nodes={"ref_r": "reference", "code6": "dac6"}).splitlines()
    bridge_in = next(line for line in lines if line.startswith("alogic_in "))
    bridge_out = next(line for line in lines if line.startswith("alogic_out "))
    assert bridge_in.split("[")[1].split("]")[0].split() == ["reference", "rst_n", "early", "miss", "div_out"]
    assert bridge_out.split("[")[2].split("]")[0].split()[:2] == ["dac6", "code5"]
    assert bridge_out.split("[")[2].split("]")[0].split()[-5:] == ["relock", "run", "hold", "inj_en", "done"]
    model = next(line for line in lines if "d_cosim" in line)
    assert 'simulation="ivlng"' in model and str(vvp.resolve()) in model
    assert "t_rise=1e-11" in "\n".join(lines) and "rise_delay=1e-11" in "\n".join(lines)
    library = tmp_path / "logic.so"
    library.write_text("")
    model = next(line for line in cosim.logic_lines(library, 0.7).splitlines() if "d_cosim" in line)
    assert f'simulation="{library.resolve()}"' in model and "sim_args" not in model
    other = tmp_path / "logic.v"
    other.write_text("")
    with pytest.raises(SimulationError):
        cosim.logic_lines(other, 0.7)


def test_logic_lines_reject_unknown_port_and_missing_file(tmp_path):
    vvp = tmp_path / "logic.vvp"
    with pytest.raises(SimulationError):
        cosim.logic_lines(vvp, 0.7)
    vvp.write_text("")
    with pytest.raises(SimulationError):
        cosim.logic_lines(vvp, 0.7, nodes={"clock": "ref"})


def test_check_log():
    cosim.check_log("Circuit: x\nliemdll_cosim: logic running\nNo. of Data Rows : 10\n")
    for log in ("Circuit: x\nNo. of Data Rows : 10\n",
                "liemdll_cosim: logic running\n/tmp/x.vvp:2: syntax error\n",
                "/tmp/x.vvp: Unable to open input file.\nliemdll_cosim: logic running\n",
                "liemdll_cosim: logic running\nFATAL: tb.sv:3: stop\n"):
        with pytest.raises(SimulationError):
            cosim.check_log(log)


@pytest.mark.parametrize("simulator", cosim.SIMULATORS)
def test_cosim_code_falls_with_early_decisions(tmp_path, simulator):
    # Runs the compiled logic in ngspice: held until the falling edge after edge 12, then every decision is early,
    # so the code falls by 1 code every second cycle from 70.5 at gain index 3, with the modulator off. Reading
    # the bits back checks their order.
    compiled = cosim.compile_logic(tmp_path, {"CODE": 70 * 256 + 128, "GAIN": 3, "HOLD_CYCLES": 12},
                                   simulator=simulator)
    deck = f"""cosim check
Vref ref_r 0 PULSE(0 0.7 1n 10p 10p 2n 4n)
Vreset rst_n 0 PWL(0 0 0.5n 0 0.51n 0.7)
Vearly early 0 0.7
Vmiss miss 0 0
Vdivider div_out 0 0
{cosim.logic_lines(compiled, 0.7)}
.control
tran 10p 80n 0 10p
wrdata codes.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(run) v(relock) v(inj_en)
.endc
.end
"""
    cosim.check_log(spice.run(deck, "cosim_check", tmp_path))
    waves = spice.read_wrdata(tmp_path / "codes.txt")
    # edge 12 rises at 45 ns; the first sample is at 44 ns, in the handoff
    samples = 1e-9 + 4e-9 * (np.arange(9) + 10) + 3e-9
    bits = [np.interp(samples, waves["time"], waves[f"v(code{bit})"]) > 0.35 for bit in range(7)]
    codes = sum(bit.astype(int) << weight for weight, bit in enumerate(bits))
    run = np.interp(samples, waves["time"], waves["v(run)"]) > 0.35
    inj_en = np.interp(samples, waves["time"], waves["v(inj_en)"]) > 0.35
    assert not run[0] and run[1:].all()
    assert inj_en.all()
    # run leaves on the falling edge after edge 12; the decisions read at edges 13 and 14 are ignored, and from
    # edge 15 on the code falls by one code every second edge, rounded from 70.5
    expected = 71 - np.maximum(0, np.arange(9) - 2) // 2
    assert np.array_equal(codes, expected), codes
    assert np.all(np.interp(samples, waves["time"], waves["v(relock)"]) > 0.35)
    # held at the rounded preset from the start, through the configuration and the bias start
    held = np.array([0.2e-9, 3e-9, 20e-9, 36e-9])
    bits = [np.interp(held, waves["time"], waves[f"v(code{bit})"]) > 0.35 for bit in range(7)]
    assert np.all(sum(bit.astype(int) << weight for weight, bit in enumerate(bits)) == 71)


FREEZE_TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_freeze_tb.sv"


def freeze_figures(simulator, folder):
    sources = [*map(str, RTL), str(cosim.WRAPPER), str(FREEZE_TESTBENCH)]
    if simulator == "icarus":
        built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), "-s", "liemdll_freeze_tb", *sources],
                               capture_output=True, text=True)
        assert built.returncode == 0, built.stderr
        done = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, timeout=300)
    else:
        built = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                                "--top-module", "liemdll_freeze_tb", "--Mdir", str(folder / "obj"), "-o", "tb",
                                *sources], capture_output=True, text=True, timeout=600)
        assert built.returncode == 0, built.stderr
        done = subprocess.run([str(folder / "obj" / "tb")], capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    return figure(text, "run_edge"), figure(text, "live_after_run")


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_the_held_integrator_takes_its_first_decision_at_the_same_edge_in_both_simulators(tmp_path, simulator):
    run_edge, live_after_run = freeze_figures(simulator, tmp_path)
    assert run_edge == 13
    assert live_after_run == 27
