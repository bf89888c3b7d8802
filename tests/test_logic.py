import re
import subprocess

import numpy as np
import pytest

from benches import cosim
from sim import spice
from sim.spice import ROOT, SimulationError

RTL = [ROOT / "rtl" / name for name in ("liemdll_integrator.sv", "liemdll_dsm.sv", "liemdll_ctrl.sv")]
TESTBENCH = ROOT / "tests" / "rtl" / "liemdll_logic_tb.sv"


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
    assert bridge_out.split("[")[2].split("]")[0].split()[-3:] == ["relock", "run", "hold"]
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
    # falls by 1 code a cycle from 70.5 at gain index 3. Reading the bits back checks their order.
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
wrdata codes.txt v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(run) v(relock)
.endc
.end
"""
    cosim.check_log(spice.run(deck, "cosim_check", tmp_path))
    waves = spice.read_wrdata(tmp_path / "codes.txt")
    samples = 1e-9 + 4e-9 * np.arange(9) + 3e-9
    bits = [np.interp(samples, waves["time"], waves[f"v(code{bit})"]) > 0.35 for bit in range(7)]
    codes = sum(bit.astype(int) << weight for weight, bit in enumerate(bits))
    run = np.interp(samples, waves["time"], waves["v(run)"]) > 0.35
    assert not run[0] and run[1:].all()
    assert abs(codes[0] - 70.5) <= 2
    # two edges after release the code falls by one code a cycle, within the modulator's two codes
    expected = 70.5 - np.maximum(0, np.arange(9) - 2)
    assert np.all(np.abs(codes - expected) <= 2), codes
    assert codes[-1] <= 66
    assert np.all(np.interp(samples, waves["time"], waves["v(relock)"]) < 0.35)
