import subprocess
import sys

import pytest

from sim import spice
from sim.spice import SimulationError


def test_measures_reads_values_and_rejects_missing():
    log = "t_rise              =  2.49639e-10\nfrequency = 1.6468e+10\n"
    assert spice.measures(log, ["t_rise", "frequency"]) == {"t_rise": 2.49639e-10, "frequency": 1.6468e10}
    with pytest.raises(SimulationError):
        spice.measures(log, ["t_fall"])
    with pytest.raises(SimulationError):
        spice.measures("t_rise = failed\n", ["t_rise"])


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1 0.2\n 1e-12 0.3 0.4\n")
    waves = spice.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "v(b)"]
    assert waves["v(b)"][1] == pytest.approx(0.4)


def test_read_wrdata_rejects_garbled_and_missing(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" time v(a) v(b)\n 0 0.1\n 1e-12 0.3\n")
    with pytest.raises((SimulationError, ValueError)):
        spice.read_wrdata(path)
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "absent.txt")


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError):
        spice.corner_from_environment()


def test_run_fails_on_an_aborted_transient(tmp_path):
    deck = "aborted\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\necho simulation(s) aborted\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(deck, "aborted", tmp_path)


def test_cpu_minutes_counts_a_finished_child():
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c", "import time\nstop = time.process_time() + 0.6\n"
                    "while time.process_time() < stop: pass"], check=True)
    spent = (spice.cpu_minutes() - before) * 60
    assert 0.5 < spent < 3.0


def test_stage_clock_logs_each_stage_once():
    ticks = iter([1.0, 1.5, 4.0, 4.0])
    lines = []
    clock = spice.StageClock(lines.append, clock=lambda: next(ticks))
    assert clock.end("search") == pytest.approx(0.5)
    assert clock.end("wake") == pytest.approx(2.5)
    assert clock.end("nothing") == 0
    assert lines == ["stage search: 0.50 CPU minutes", "stage wake: 2.50 CPU minutes",
                     "stage nothing: 0.00 CPU minutes"]


def test_stage_clock_rejects_a_clock_that_runs_backwards():
    ticks = iter([2.0, 1.0])
    clock = spice.StageClock(lambda line: None, clock=lambda: next(ticks))
    with pytest.raises(ValueError):
        clock.end("search")
