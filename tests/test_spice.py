import re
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


def test_run_counted_gives_the_log_and_the_cpu_time(tmp_path):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log, seconds = spice.run_counted(deck, "divider", tmp_path)
    assert "v(b) = 7.500000e-01" in log
    assert (tmp_path / "divider.log").read_text() == log
    assert 0 <= seconds < 60
    assert not list(tmp_path.glob("divider.std*"))


def test_run_counted_fails_on_an_aborted_transient_or_a_bad_deck(tmp_path):
    deck = "aborted\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\necho simulation(s) aborted\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run_counted(deck, "aborted", tmp_path)
    with pytest.raises(SimulationError):
        spice.run_counted("broken\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n", "broken", tmp_path)


def test_run_counted_fails_on_a_run_over_its_time(tmp_path):
    deck = "endless\nV1 a 0 1\nR1 a 0 1k\n.control\nlet k = 0\nwhile 1\nlet k = k + 1\nend\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="ran over") as raised:
        spice.run_counted(deck, "endless", tmp_path, timeout=1)
    # the loop ran on a core until it was killed
    assert 0.05 < raised.value.cpu_seconds < 30


def test_run_counted_gives_the_cpu_time_of_a_failed_run(tmp_path):
    deck = "aborted\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\necho simulation(s) aborted\n.endc\n.end\n"
    with pytest.raises(SimulationError) as raised:
        spice.run_counted(deck, "aborted", tmp_path)
    assert 0 <= raised.value.cpu_seconds < 60


def test_run_keeps_the_title_and_solves_with_klu_when_asked(tmp_path, monkeypatch):
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = spice.run(deck, "default", tmp_path)
    assert (tmp_path / "default.sp").read_text() == deck
    assert "Using KLU" not in log
    monkeypatch.setattr(spice, "KLU", True)
    log = spice.run(deck, "divider", tmp_path)
    written = (tmp_path / "divider.sp").read_text().splitlines()
    assert written[:2] == ["divider", ".option klu"]
    assert "Using KLU" in log
    assert re.search(r"v\(b\)\s*=\s*7\.5+0*e-01", log)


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
