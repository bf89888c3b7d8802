import re
import subprocess

import numpy as np
import pytest

from benches import cosim
from sim import spice
from sim.spice import ROOT, SimulationError

RTL = [ROOT / "rtl" / name for name in ("liemdll_integrator.sv", "liemdll_dsm.sv", "liemdll_ctrl.sv")]
TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_logic_tb.sv"
WRAPPER_TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_cosim_tb.sv"


def figure(text, name):
    hit = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert hit, f"testbench printed no {name}"
    return int(hit.group(1))


def test_logic_testbench_passes(tmp_path):
    output = tmp_path / "tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(output), "-s", "liemdll_logic_tb",
                            *map(str, RTL), str(TESTBENCH)], capture_output=True, text=True)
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
    assert len(lines) == 1 + 18
    rows = [dict(zip(lines[0].split(","), line.split(","))) for line in lines[1:]]
    assert {row["integrator_code"] for row in rows} == {str(60 * 256 + 64)}
    assert {row["decide"] for row in rows} == {"0"}


# compile and SPICE lines

def test_compile_logic_builds(tmp_path):
    vvp = cosim.compile_logic(tmp_path, {"CODE": 60 * 256, "GAIN": 9, "HOLD_CYCLES": 2}, trace=tmp_path / "t.csv")
    assert vvp.is_file() and vvp.parent == tmp_path.resolve()


@pytest.mark.parametrize("parameters", [{"CODE": 2**15}, {"GAIN": 10}, {"BAND": -1}, {"GAIN": True},
                                        {"GAIN": 1.0}, {"N": 20}])
def test_compile_logic_rejects_bad_parameters(tmp_path, parameters):
    with pytest.raises(SimulationError):
        cosim.compile_logic(tmp_path, parameters)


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


def test_cosim_code_falls_with_early_decisions(tmp_path):
    # Runs the compiled logic in ngspice: held for one edge, then every decision is early, so the code
    # falls by 1 code every second cycle from 70.5 at gain index 3, with the modulator off. Reading the bits
    # back checks their order.
    vvp = cosim.compile_logic(tmp_path, {"CODE": 70 * 256 + 128, "GAIN": 3, "HOLD_CYCLES": 1})
    deck = f"""cosim check
Vref ref_r 0 PULSE(0 0.7 1n 10p 10p 2n 4n)
Vreset rst_n 0 PWL(0 0 0.5n 0 0.51n 0.7)
Vearly early 0 0.7
Vmiss miss 0 0
Vdivider div_out 0 0
{cosim.logic_lines(vvp, 0.7)}
.control
tran 10p 40n 0 10p
wrdata codes.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(run) v(relock) v(inj_en)
.endc
.end
"""
    cosim.check_log(spice.run(deck, "cosim_check", tmp_path))
    waves = spice.read_wrdata(tmp_path / "codes.txt")
    samples = 1e-9 + 4e-9 * np.arange(9) + 3e-9
    bits = [np.interp(samples, waves["time"], waves[f"v(code{bit})"]) > 0.35 for bit in range(7)]
    codes = sum(bit.astype(int) << weight for weight, bit in enumerate(bits))
    run = np.interp(samples, waves["time"], waves["v(run)"]) > 0.35
    inj_en = np.interp(samples, waves["time"], waves["v(inj_en)"]) > 0.35
    assert not run[0] and run[1:].all()
    assert np.array_equal(inj_en, run)
    # run leaves on the falling edge after edge 1; the decisions read at edges 2 and 3 are ignored, and from
    # edge 4 on the code falls by one code every second edge, rounded from 70.5
    expected = 71 - np.maximum(0, np.arange(9) - 2) // 2
    assert np.array_equal(codes, expected), codes
    assert np.all(np.interp(samples, waves["time"], waves["v(relock)"]) > 0.35)
