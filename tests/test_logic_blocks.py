import re
import shutil
import subprocess

import pytest

from benches import cosim
from sim.spice import ROOT

BENCHES = ROOT / "tests" / "rtl"
FAULT = ROOT / "tests" / "faults" / "band_without_reset.patch"

# testbench, the logic it needs, and the least number of checks it must report
DIRECTED = {
    "liemdll_registers_tb": (["liemdll_registers.sv"], 80),
    "liemdll_lock_detect_tb": (["liemdll_lock_detect.sv"], 24),
    "liemdll_divider_counter_tb": (["liemdll_divider_counter.sv"], 34),
    "liemdll_band_search_tb": (["liemdll_band_search.sv", "liemdll_divider_counter.sv"], 30),
    "liemdll_sequencer_tb": ([path.name for path in cosim.SOURCES], 97),
}


def figure(text, name):
    hit = re.search(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert hit, f"testbench printed no {name}:\n{text}"
    return int(hit.group(1))


def simulate(tmp_path, top, sources):
    """Compile and run one testbench under Icarus; any tool error fails the test."""
    output = tmp_path / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(output), "-s", top,
                            *map(str, sources), str(BENCHES / f"{top}.sv")], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr + built.stdout
    done = subprocess.run(["vvp", "-n", str(output)], capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    return text


@pytest.mark.parametrize("top", sorted(DIRECTED))
def test_directed_testbench(tmp_path, top):
    names, least = DIRECTED[top]
    text = simulate(tmp_path, top, [ROOT / "rtl" / name for name in names])
    assert "FAIL" not in text, text
    assert figure(text, "failures") == 0, text
    assert figure(text, "checks") >= least, text


def test_reset_leaves_no_unknown_output(tmp_path):
    text = simulate(tmp_path, "liemdll_reset_tb", cosim.SOURCES)
    assert figure(text, "unknown_outputs") == 0, text
    assert "FAIL" not in text, text


def test_reset_test_finds_a_register_without_reset(tmp_path):
    copy = tmp_path / "design"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    lines = FAULT.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert (copy / "rtl" / "liemdll_sequencer.sv").read_text() != (ROOT / "rtl" / "liemdll_sequencer.sv").read_text()
    text = simulate(tmp_path, "liemdll_reset_tb", [copy / "rtl" / path.name for path in cosim.SOURCES])
    assert figure(text, "unknown_outputs") > 0, text


def test_a_failing_testbench_fails(tmp_path):
    # the band search testbench run against a search that never takes a band faster must report failures
    source = (ROOT / "rtl" / "liemdll_band_search.sv").read_text()
    broken = source.replace("assign next_band = fast ? band : kept_band;", "assign next_band = kept_band;")
    assert broken != source
    (tmp_path / "liemdll_band_search.sv").write_text(broken)
    text = simulate(tmp_path, "liemdll_band_search_tb",
                    [tmp_path / "liemdll_band_search.sv", ROOT / "rtl" / "liemdll_divider_counter.sv"])
    assert figure(text, "failures") > 0
