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
    "liemdll_band_search_tb": (["liemdll_band_search.sv", "liemdll_divider_counter.sv", "liemdll_dsm.sv"], 60),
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
                    [tmp_path / "liemdll_band_search.sv", ROOT / "rtl" / "liemdll_divider_counter.sv",
                     ROOT / "rtl" / "liemdll_dsm.sv"])
    assert figure(text, "failures") > 0


# the calibration's old end at the lowest fast whole code, and a fraction counted with the modulator off
WHOLE_CODE_END = ("""              phase <= Fraction;
              whole_code <= next_code;
              sixteenths <= HalfCode;
              kept_sixteenths <= '0;
              trial_bit <= {2'd0, HalfCode};""", """              step <= Waiting;
              whole_code <= next_code + 7'd1;
              done <= 1'b1;""")
UNDITHERED_COUNT = ("assign dither = active && step != Waiting && phase == Fraction;", "assign dither = 1'b0;")


def broken_band_search(tmp_path, change):
    source = (ROOT / "rtl" / "liemdll_band_search.sv").read_text()
    broken = source.replace(*change)
    assert broken != source
    path = tmp_path / "rtl" / "liemdll_band_search.sv"
    path.parent.mkdir()
    path.write_text(broken)
    return path


@pytest.mark.parametrize("change", [WHOLE_CODE_END, UNDITHERED_COUNT], ids=["whole_code_end", "undithered_count"])
def test_band_search_testbench_finds_an_end_past_half_a_percent(tmp_path, change):
    search = broken_band_search(tmp_path, change)
    text = simulate(tmp_path, "liemdll_band_search_tb",
                    [search, ROOT / "rtl" / "liemdll_divider_counter.sv", ROOT / "rtl" / "liemdll_dsm.sv"])
    failed = re.findall(r"^FAIL at \d+ ps: (.*)$", text, re.MULTILINE)
    assert figure(text, "failures") == len(failed) == 2, text
    assert failed[0].startswith("0.55 % a code, just above code 60: 1.0053 of the target"), failed
    assert failed[1].startswith("0.60 % a code, just above code 60: 1.0059 of the target"), failed


def test_sequencer_testbench_finds_the_whole_code_end(tmp_path):
    search = broken_band_search(tmp_path, WHOLE_CODE_END)
    sources = [search if path.name == search.name else path for path in cosim.SOURCES]
    text = simulate(tmp_path, "liemdll_sequencer_tb", sources)
    failed = re.findall(r"^FAIL at \d+ ps: (.*)$", text, re.MULTILINE)
    assert figure(text, "failures") == len(failed) == 1, text
    assert failed[0] == "0.55 % a code: code 61.0000 runs at 1.00529 of the target", failed
