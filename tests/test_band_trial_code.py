import re

from sim.ring import BAND_TRIAL_CODE
from sim.spice import ROOT


def trial_code(path, pattern):
    found = re.findall(pattern, (ROOT / path).read_text())
    assert len(found) == 1, f"{path} should hold one trial code"
    return int(found[0])


def test_the_logic_tries_the_bands_at_the_benches_trial_code():
    assert trial_code("rtl/liemdll_band_search.sv", r"TrialCode\s*=\s*7'd(\d+)\s*;") == BAND_TRIAL_CODE
    assert trial_code("tests/rtl/liemdll_loop_tb.sv", r"TrialCode\s*=\s*(\d+)\s*;") == BAND_TRIAL_CODE


def test_every_bench_reads_the_one_trial_code():
    from benches import loop, model, tuning
    from model import lock, noise_runs
    from sim import detector
    assert loop.BAND_TRIAL_CODE == lock.BAND_TRIAL_CODE == noise_runs.BAND_TRIAL_CODE == BAND_TRIAL_CODE
    assert model.TRIAL_CODE == detector.TRIAL_CODE == tuning.TRIAL_CODE == BAND_TRIAL_CODE
    for path in ("benches/loop.py", "benches/model.py", "sim/detector.py", "benches/tuning.py", "model/lock.py",
                 "model/noise_runs.py"):
        assert not re.search(r"TRIAL_CODE\s*=\s*\d", (ROOT / path).read_text()), path
