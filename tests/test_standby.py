import numpy as np
import pytest

from benches import standby
from sim import spice
from sim.measure import MeasurementError

PERIOD = standby.PERIOD_S
CASES = spice.ROOT / "tests" / "cases"


def exponential(final, step, tau, cycles, ripple=0.0):
    t = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    v = final + step * np.exp(-t / tau) + ripple * np.sin(2 * np.pi * t / PERIOD)
    return t, v


def test_settle_count_of_an_exponential_in_either_direction():
    # cycle k has the mean 0.1 * 2 * (1 - exp(-0.5)) * exp(-k / 2), which drops below 0.1 mV at k = 14
    for step in (0.1, -0.1):
        t, v = exponential(0.3, step, 2 * PERIOD, 30)
        means = standby.cycle_means(t, v, 0.0, PERIOD, 30)
        assert standby.settle_count(means, 0.3, 1e-4) == 14
    t, v = exponential(0.3, 0.1, PERIOD, 30)
    assert standby.settle_count(standby.cycle_means(t, v, 0.0, PERIOD, 30), 0.3, 1e-4) == 7


def test_ripple_within_a_cycle_does_not_count():
    t, v = exponential(0.3, 0.1, 2 * PERIOD, 30, ripple=5e-3)
    assert standby.settle_count(standby.cycle_means(t, v, 0.0, PERIOD, 30), 0.3, 1e-4) == 14


def test_a_wrong_final_value_or_a_short_run_never_settles():
    t, v = exponential(0.3, 0.1, 2 * PERIOD, 30)
    means = standby.cycle_means(t, v, 0.0, PERIOD, 30)
    with pytest.raises(MeasurementError):
        standby.settle_count(means, 0.3005, 1e-4)
    with pytest.raises(MeasurementError):
        standby.settle_count(means[:16], 0.3, 1e-4)


def test_overshoot_back_out_of_the_band_counts_to_the_last_exit():
    tolerance = 1e-4
    entries = [5e-3, 5e-5, 3e-4, 2e-5, 0.0, 0.0, 0.0, 0.0, 0.0]
    for sign in (1, -1):
        approach = np.array(entries) * sign
        assert standby.settle_count(0.3 + approach, 0.3, tolerance) == 3
        overshoot = approach.copy()
        overshoot[2] = -overshoot[2]
        assert standby.settle_count(0.3 + overshoot, 0.3, tolerance) == 3
    late = np.array([5e-3, 0.0, 0.0, 0.0, 0.0, -2e-4, 0.0, 0.0, 0.0, 0.0])
    assert standby.settle_count(0.3 + late, 0.3, tolerance) == 6
    assert standby.settle_count(0.3 - late, 0.3, tolerance) == 6


def test_settle_count_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        standby.settle_count([0.3, np.nan, 0.3, 0.3, 0.3, 0.3], 0.3, 1e-4)
    with pytest.raises(MeasurementError):
        standby.settle_count([0.3] * 8, 0.3, 0.0)
    with pytest.raises(MeasurementError):
        standby.settle_count([0.3] * 3, 0.3, 1e-4)


def test_mean_current_over_whole_periods():
    # 1 uA of leakage and a 20 fC pulse of 100 ps every period, 6 uA in all, drawn so ngspice prints it negative
    t = np.linspace(0, 10 * PERIOD, 20001)
    phase = t % PERIOD
    pulse = (phase < 100e-12) * 20e-15 / 100e-12 * (1 - np.cos(2 * np.pi * phase / 100e-12))
    current = -(1e-6 + pulse)
    start = 2 * PERIOD - 100e-12
    assert standby.mean_current(t, current, start, PERIOD, 4) == pytest.approx(6e-6, rel=2e-3)
    assert standby.mean_current(t, -current, start, PERIOD, 4) == pytest.approx(-6e-6, rel=2e-3)
    assert standby.mean_current(t, current, start, PERIOD, 1) == pytest.approx(6e-6, rel=2e-3)


def test_mean_current_rejects_a_partial_window():
    t = np.linspace(0, 10 * PERIOD, 2001)
    current = np.full(t.size, -1e-6)
    with pytest.raises(MeasurementError):
        standby.mean_current(t, current, 0.0, PERIOD, 2.5)
    with pytest.raises(MeasurementError):
        standby.mean_current(t, current, 8 * PERIOD, PERIOD, 4)
    current[100] = np.nan
    with pytest.raises(MeasurementError):
        standby.mean_current(t, current, 0.0, PERIOD, 4)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "wake.txt")
    path = tmp_path / "wake.txt"
    path.write_text(" time i(vvdd) v(xmdll.vn)\n 0 -1e-6 0.3\n 1e-12 -1e-6\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_wrdata(path)
    t = np.array([0.0, 1e-9, 1e-9, 2e-9, 5e-9])
    with pytest.raises(MeasurementError):
        standby.cycle_means(t, np.zeros(5), 0.0, PERIOD, 1)


def point(nbias, vn, vp):
    return {"nbias": nbias, "vn": vn, "vp": vp}


def test_code_tolerances_known_answer():
    bands = standby.code_tolerances(point(0.22, 0.38, 0.28), point(0.22, 0.3804, 0.2795),
                                    point(0.219, 0.3792, 0.2810))
    assert bands["vn"] == pytest.approx(1e-4)
    assert bands["vp"] == pytest.approx(1.25e-4)
    # the probe moved vn 2 steps and vp 2 steps for 1 mV of nbias, so a quarter step is 0.125 mV
    assert bands["nbias"] == pytest.approx(1.25e-4)


def test_code_tolerances_rejects_a_wrong_sense_or_missing_node():
    with pytest.raises(MeasurementError):
        standby.code_tolerances(point(0.22, 0.38, 0.28), point(0.22, 0.3796, 0.2805), point(0.219, 0.3792, 0.281))
    with pytest.raises(MeasurementError):
        standby.code_tolerances(point(0.22, 0.38, 0.28), point(0.22, 0.3804, 0.2795), point(0.22, 0.38, 0.28))
    with pytest.raises(MeasurementError):
        standby.code_tolerances(point(0.22, 0.38, 0.28), {"vn": 0.3804, "vp": 0.2795}, point(0.219, 0.3792, 0.281))


def test_read_points_needs_every_point():
    log = "point at_code\nv(xmdll.vn) = 3.8e-01\nv(xmdll.vp) = 2.8e-01\nv(probe_nbias) = 2.2e-01\n"
    whole = log + log.replace("at_code", "next_code") + log.replace("at_code", "probed")
    assert standby.read_points(whole)["probed"] == {"vn": 0.38, "vp": 0.28, "nbias": 0.22}
    with pytest.raises(spice.SimulationError):
        standby.read_points(log + log.replace("at_code", "next_code"))
    with pytest.raises(spice.SimulationError):
        standby.read_points(whole.replace("v(probe_nbias) = 2.2e-01\n", "", 1))


def test_split_supplies_gives_each_leaf_its_own_supply():
    text = (CASES / "standby_parents.sp").read_text()
    netlist, supplies = standby.split_supplies({"parents": text}, top="outer", expose=("mid",))
    assert supplies == ["vdd_inner_first", "vdd_driver"]
    assert netlist.splitlines()[0] == ".global vdd_inner_first vdd_driver probe_mid"
    assert "Xfirst vdd_inner_first vss a m leaf" in netlist
    assert "Xload vss m band_bank" in netlist
    assert "Xinner vdd vss in probe_mid split_inner_inner" in netlist
    assert "Xdriver vdd_driver vss probe_mid sleep out leaf" in netlist
    assert "Cmid probe_mid vss 1f" in netlist
    held, _ = standby.split_supplies({"parents": text}, top="outer", asleep=("xdriver",))
    assert held.splitlines()[0] == ".global vdd_inner_first vdd_driver probe_asleep"
    assert "Xdriver vdd_driver vss mid probe_asleep out leaf" in held


def test_split_supplies_rejects_an_unknown_supply_port_or_top():
    text = (CASES / "standby_parents.sp").read_text()
    with pytest.raises(spice.SimulationError):
        standby.split_supplies({"parents": text.replace("Xdriver vdd vss", "Xdriver vss2 vss")}, top="outer")
    with pytest.raises(spice.SimulationError):
        standby.split_supplies({"parents": text}, top="absent")


def test_quiet_current_leaves_out_the_edges():
    t = np.linspace(0, 10 * PERIOD, 40001)
    phase = t % (PERIOD / 2)
    pulse = (phase < 100e-12) * 20e-15 / 100e-12 * (1 - np.cos(2 * np.pi * phase / 100e-12))
    current = -(3e-9 + pulse)
    assert standby.quiet_current(t, current, 2 * PERIOD, PERIOD, 4) == pytest.approx(3e-9, rel=1e-6)
    assert standby.mean_current(t, current, 2 * PERIOD, PERIOD, 4) == pytest.approx(3e-9 + 10e-6, rel=2e-3)
    with pytest.raises(MeasurementError):
        standby.quiet_current(t, current, 2 * PERIOD, PERIOD, 1.5)


def fake_ring(frequencies, runs):
    def free_running(corner, band, code, cycles, folder):
        runs.append((band, code))
        return {"frequency": frequencies(band, code)}
    return free_running


class Corner:
    name = "tt"


def ring_model(scale):
    # bands 1.15 apart, 0.3 % a code with a bend, band 1 at 4.64 GHz at code 64 when scale is 1
    def frequency(band, code):
        return scale * 4.64e9 * 1.15 ** (1 - band) * np.exp(0.003 * (code - 64) - 4e-6 * (code - 64) ** 2)
    return frequency


def search(monkeypatch, frequency, first_guess):
    runs = []
    monkeypatch.setattr(standby.ring, "free_running", fake_ring(frequency, runs))
    monkeypatch.setattr(standby, "log", lambda message: None)
    monkeypatch.setitem(standby.FIRST_GUESS, "tt", first_guess)
    return standby.search_code(Corner(), None), runs


def test_search_code_converges_from_a_far_first_guess(monkeypatch):
    # the large-passive crossing started at band 4 code 72 (3.05 GHz) and reaches the target in band 1 near code
    # 90, or in band 0 near code 43
    for first_guess in ((4, 72), (7, 16), (2, 92), (0, 111)):
        (band, code, found, count), runs = search(monkeypatch, ring_model(1.0), first_guess)
        assert (band == 1 and 85 <= code <= 95) or (band == 0 and 37 <= code <= 47)
        assert abs(found / 5e9 - 1) <= standby.NEAR
        assert found == ring_model(1.0)(band, code)
        assert count == len(runs) <= 4
        assert len(set(runs)) == len(runs)


def test_search_code_keeps_the_code_inside_its_span(monkeypatch):
    for scale in (0.9, 1.1, 1.25, 1.4):
        for first_guess in ((4, 72), (0, 111), (4, 101)):
            (band, code, found, count), runs = search(monkeypatch, ring_model(scale), first_guess)
            assert abs(found / 5e9 - 1) <= standby.NEAR
            assert all(standby.CODE_SPAN[0] <= run[1] <= standby.CODE_SPAN[1] for run in runs)
            assert count <= 4


def test_search_code_stays_in_a_band_that_reaches(monkeypatch):
    # band 2 code 40 runs 4 % slow, and band 2 reaches the target at code 53, so the search keeps the band
    (band, code, found, count), runs = search(monkeypatch, ring_model(0.96 * 5e9 / ring_model(1.0)(2, 40)),
                                               (2, 40))
    assert band == 2
    assert 50 <= code <= 56
    assert count == 2


def test_search_code_fails_cleanly_when_no_band_reaches(monkeypatch):
    for scale, nearest in ((0.7, "band 0 code 111"), (4.0, "band 7 code 16")):
        with pytest.raises(MeasurementError, match=nearest):
            search(monkeypatch, ring_model(scale), (4, 72))
    runs = []
    monkeypatch.setattr(standby.ring, "free_running", fake_ring(ring_model(0.7), runs))
    with pytest.raises(MeasurementError):
        standby.search_code(Corner(), None)
    assert len(runs) <= 3


def test_search_code_fails_within_its_run_limit(monkeypatch):
    # a ring that jumps about with code never lands, and the search stops at its limit
    def erratic(band, code):
        return 5e9 * (1.05 if (band + code) % 2 else 0.95) * 1.15 ** (1 - band)
    runs = []
    monkeypatch.setattr(standby.ring, "free_running", fake_ring(erratic, runs))
    monkeypatch.setattr(standby, "log", lambda message: None)
    with pytest.raises(MeasurementError):
        standby.search_code(Corner(), None)
    assert len(runs) <= standby.SEARCH_RUNS


def test_search_code_fails_on_a_garbled_run(monkeypatch):
    for garbled in (float("nan"), 0.0, -5e9, None, "5e9"):
        runs = []
        monkeypatch.setattr(standby.ring, "free_running", fake_ring(lambda band, code: garbled, runs))
        with pytest.raises(MeasurementError):
            standby.search_code(Corner(), None)
        assert len(runs) == 1
    monkeypatch.setattr(standby.ring, "free_running", lambda corner, band, code, cycles, folder: {"duty": 0.5})
    with pytest.raises(MeasurementError):
        standby.search_code(Corner(), None)


def test_search_code_fails_when_the_ring_runs_backwards(monkeypatch):
    # slower with rising code: the secant in the band has the wrong sign
    with pytest.raises(MeasurementError, match="speed up with code"):
        search(monkeypatch, lambda band, code: 4.6e9 * 1.15 ** (1 - band) * np.exp(-0.003 * (code - 64)), (1, 64))
    # faster with rising band, met when the search moves from band 1 to band 0
    with pytest.raises(MeasurementError, match="slow from band"):
        search(monkeypatch, lambda band, code: 3e9 * 1.15 ** band * np.exp(0.003 * (code - 64)), (1, 64))


def test_wake_steps_start_at_the_corner_first_step(monkeypatch):
    assert standby.wake_steps("tt") == (5e-12, 3e-12, 2e-12)
    assert standby.wake_steps("ss") == (5e-12, 3e-12, 2e-12)
    assert standby.wake_steps("ff") == (2e-12,)
    monkeypatch.setitem(standby.WAKE_FIRST_STEP_S, "ss", 3e-12)
    assert standby.wake_steps("ss") == (3e-12, 2e-12)


def test_wake_steps_fail_below_the_smallest_step(monkeypatch):
    monkeypatch.setitem(standby.WAKE_FIRST_STEP_S, "ff", 1e-12)
    with pytest.raises(spice.SimulationError):
        standby.wake_steps("ff")
