import math

import pytest

from benches import model as bench
from benches.model import ModelBenchError
from model import bandwidth, lock, parameters
from sim import spice
from tests.test_model_parameters import law, write_table

UNITS = [100.0 + code for code in range(128)]
INCLUDE = """localparam real CornerTemperature = 25.0;
localparam real FilterTime = 16000.0;
localparam int WakeCycles = 10;
localparam real DriftHot [8] = '{0.031332, 0.031332, 0.031332, 0.071311, 0.071311, 0.071311, 0.071311, 0.071311};
localparam real DriftCold [8] = '{0.040400, 0.040400, 0.040400, 0.075316, 0.075316, 0.075316, 0.075316, 0.075316};
"""


@pytest.fixture
def table(tmp_path):
    return parameters.Tuning(parameters.read_tuning(write_table(tmp_path / "tuning.csv"), "tt"), 25.0)


def code_at(band, ghz):
    # the inverse of the stub law: u / 100 = (f / f_0)^2
    return 100 * (ghz * 1.2 ** band / 4.0) ** 2 - 100


def test_search_extremes_of_the_stub_ring(table):
    # bands 1.2 apart: the trial frequencies are 5.6 / 1.2^band GHz, so band 1 holds 3.89 to 4.67 GHz and ends at
    # the trial code, and the lowest code is where a band meets the next slower band's trial frequency
    extremes = bench.search_extremes(table)
    assert extremes["highest"][:2] == (1, bench.TRIAL_CODE)
    band, code, target = extremes["lowest"]
    trial = law(band + 1, bench.TRIAL_CODE)
    assert target == pytest.approx(trial / bench.FAST_RATIO * (1 + bench.COUNT_MARGIN))
    assert code == math.ceil(code_at(band, target * bench.FAST_RATIO))
    assert 30 < code < 45


def test_search_extremes_within_a_narrow_range(table):
    # 4.1 to 4.2 GHz lies inside band 1 alone
    extremes = bench.search_extremes(table, 4.1, 4.2)
    assert extremes["highest"][:2] == (1, math.ceil(code_at(1, 4.2 * bench.FAST_RATIO)))
    assert extremes["lowest"][:2] == (1, math.ceil(code_at(1, 4.1 * bench.FAST_RATIO)))
    with pytest.raises(ModelBenchError):
        bench.search_extremes(table, 9.0, 9.5)


def test_moved_temperatures_stay_in_the_range():
    assert bench.moved_temperatures(25.0) == [5.0, 45.0]
    assert bench.moved_temperatures(125.0) == [105.0]
    assert bench.moved_temperatures(-40.0) == [-20.0]


def test_unit_code_inverts_the_dac():
    assert bench.unit_code(UNITS, 150.0) == pytest.approx(50.0)
    assert bench.unit_code(UNITS, 90.0) == pytest.approx(-10.0)
    assert bench.unit_code(UNITS, 237.0) == pytest.approx(137.0)


def ring(code, shift=0.0):
    return 4.0e9 * ((100 + code + shift) / 100) ** 0.5


@pytest.mark.parametrize("other", [72, 56])
@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_code_shift_of_a_power_law_ring(other, shift):
    assert bench.code_shift(UNITS, 64, other, ring(64), ring(other), ring(64, shift)) == pytest.approx(shift,
                                                                                                      abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: bench.code_shift(UNITS, 64, 64, ring(64), ring(64), ring(65)),
    lambda: bench.code_shift(UNITS, 64, 72, ring(72), ring(64), ring(65)),
    lambda: bench.code_shift(UNITS, 64, 72, ring(64), ring(72), float("nan")),
    lambda: bench.code_shift(UNITS, 64, 72, ring(64), 0.0, ring(65)),
])
def test_code_shift_refuses_bad_runs(call):
    with pytest.raises(ModelBenchError):
        call()


def test_drift_per_degree_on_each_side():
    runs = {(64, 25.0): ring(64), (72, 25.0): ring(72), (64, 45.0): ring(64, 2.0), (64, 5.0): ring(64, 1.0)}
    drifts = bench.drift_per_degree(UNITS, 64, 72, runs, 25.0)
    assert drifts == {"hot": pytest.approx(0.1), "cold": pytest.approx(-0.05)}
    inward = bench.drift_per_degree(UNITS, 64, 72, {key: value for key, value in runs.items() if key[1] != 45.0},
                                    25.0)
    assert inward == {"cold": pytest.approx(-0.05)}
    with pytest.raises(ModelBenchError):
        bench.drift_per_degree(UNITS, 64, 72, {(64, 25.0): ring(64), (72, 25.0): ring(72)}, 25.0)


def test_with_drift_replaces_one_band():
    text = bench.with_drift(INCLUDE, 3, {"cold": -0.45}, "band 3: measured")
    assert "localparam real DriftCold [8] = '{0.040400, 0.040400, 0.040400, -0.450000, 0.075316" in text
    assert "localparam real DriftHot [8] = '{0.031332, 0.031332, 0.031332, 0.071311, 0.071311" in text
    assert "// band 3: measured\nlocalparam real DriftHot" in text
    both = bench.with_drift(INCLUDE, 0, {"hot": 0.2, "cold": 0.1}, "band 0")
    assert "DriftHot [8] = '{0.200000, 0.031332" in both and "DriftCold [8] = '{0.100000, 0.040400" in both


@pytest.mark.parametrize("text", [
    INCLUDE.replace("DriftHot", "DriftWarm"),
    INCLUDE.replace("0.040400, 0.040400, 0.040400, ", "0.040400, 0.040400, ", 1),
    INCLUDE + INCLUDE.splitlines()[3] + "\n",
])
def test_with_drift_refuses_a_garbled_include(text):
    with pytest.raises(ModelBenchError):
        bench.with_drift(text, 3, {"cold": -0.45}, "note")


def test_include_value():
    assert bench.include_value(INCLUDE, "FilterTime") == 16000.0
    assert bench.include_value(INCLUDE, "WakeCycles") == 10
    with pytest.raises(ModelBenchError):
        bench.include_value(INCLUDE, "BypassTime")


def write_record(path, rows):
    path.write_text("corner,jitter_rms_ps,run\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_recorded_jitter(tmp_path):
    path = write_record(tmp_path / "noise.csv", ["tt,1.321,run a", "ss,0.837,run b"])
    assert bench.recorded_jitter("ss", path) == (0.837, "run b")
    assert bench.recorded_jitter("tt", path) == (1.321, "run a")


@pytest.mark.parametrize("rows", [["tt,1.321,run a"], ["ss,slow,run b"], ["ss,-0.8,run b"], ["ss,0.8,a", "ss,0.9,b"]])
def test_recorded_jitter_refuses_a_missing_or_garbled_row(tmp_path, rows):
    with pytest.raises(ModelBenchError):
        bench.recorded_jitter("ss", write_record(tmp_path / "noise.csv", rows))


def test_recorded_jitter_needs_the_file(tmp_path):
    with pytest.raises(ModelBenchError):
        bench.recorded_jitter("ss", tmp_path / "none.csv")


def test_log_slope_of_the_stub_ring(table):
    # f ~ u^0.5, so d ln f / d code = 0.5 / (100 + code)
    assert bench.log_slope(table, 2, 50) == pytest.approx(0.5 / 150, rel=1e-3)


def test_worst_bandwidth_is_the_highest_over_n(table):
    figure = bench.worst_bandwidth(table, 1.3, 16000.0)
    others = []
    for n in bench.DIVIDERS:
        target = n * bench.REFERENCE_GHZ
        band = max(b for b in range(8) if table.frequency(b, bench.TRIAL_CODE) >= target * bench.FAST_RATIO)
        code = bench.first_fast_code(table, band, target)
        gain = bandwidth.loop_gain(1.3, 4000.0, bench.log_slope(table, band, code))
        others.append(bandwidth.bandwidth_hz(gain, 16000.0, 4000.0))
    assert figure[0] == max(others) and min(others) < figure[0]
    # twice the jitter halves the loop gain
    assert bench.worst_bandwidth(table, 2.6, 16000.0)[4] == pytest.approx(figure[4] / 2)


def relock_text(failures=0, heated_from=12, cooled_from=8):
    lines = []
    for case, start in (("relock_heated", heated_from), ("relock_cooled", cooled_from)):
        lines += [f"trace {case} {k} {60.0 if k > start else 64.0:.4f} 60.0000 {int(k > 10)}" for k in range(1, 401)]
    lines += ["FAIL relock_heated at 10 ps: no lock"] * failures + ["checks = 40", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_relock_counts_of_a_run():
    assert bench.relock_counts("highest", relock_text()) == {"highest_heated": 12, "highest_cooled": 10}


@pytest.mark.parametrize("text", [relock_text(failures=1), "checks = 40\nfailures = 0\n", "trace relock_heated 1\n"])
def test_relock_counts_refuse_a_failed_or_garbled_run(text):
    with pytest.raises((ModelBenchError, bench.relock.RelockError, bench.logic.LogicError)):
        bench.relock_counts("highest", text)


def test_relock_run_from_the_lowest_code_at_ff(tmp_path):
    # the ring is stopped for the include's wake count, so no case can count fewer
    include = lock.include_dir("ff")
    wake = bench.include_value((include / "liemdll_parameters.svh").read_text(), "WakeCycles")
    binary = lock.build("liemdll_loop_tb", [*lock.logic_sources(), lock.MODEL, bench.LOOP_BENCH], include, {},
                        tmp_path / "build")
    text = lock.simulate(binary, arguments=["+relock_band=6", "+relock_highest=0"])
    counts = bench.relock_counts("lowest", text)
    assert set(counts) == {"lowest_heated", "lowest_cooled"}
    assert all(wake <= value <= 30 for value in counts.values()), counts
    assert "calibrated to band 6" in text


def test_highest_measured_bandwidth_in_either_order():
    figures = [(2.4e6, False, "n20"), (2.6e6, False, "n15"), (2.3e6, False, "n16")]
    assert bench.highest_measured(figures)[2] == "n15"
    assert bench.highest_measured(figures[::-1])[2] == "n15"


def test_a_bound_counts_above_every_crossing():
    figures = [(4.0e6, False, "n20"), (31.25e6, True, "n15")]
    assert bench.highest_measured(figures)[2] == "n15"
    assert bench.highest_measured(figures[::-1])[2] == "n15"
    with pytest.raises(ModelBenchError):
        bench.highest_measured([])


def test_table_rows_of_ring_runs():
    rows = bench.table_rows({(2, 64, 45.0): 5.1e9, (2, 64, 25.0): 5.0e9, (0, 0, 25.0): 4.0e9})
    assert rows == [(0, 0, 25.0, 4.0), (2, 64, 25.0, 5.0), (2, 64, 45.0, 5.1)]


@pytest.mark.parametrize("frequency", [0.0, -4e9, float("nan"), None, "4e9"])
def test_table_rows_refuse_a_garbled_run(frequency):
    with pytest.raises(ModelBenchError):
        bench.table_rows({(0, 0, 25.0): 4.0e9, (0, 127, 25.0): frequency})


def ends(scale=1.0):
    return {(band, code, 25.0): scale * law(band, code) * 1e9 for band in range(8) for code in (0, 127)}


def test_trial_bands_are_those_near_the_range():
    # the stub's estimate at code 88 is 5.485 / 1.2^band GHz: bands 0 to 3 lie within 2.73 to 5.5 GHz
    assert bench.trial_bands(ends(), 25.0) == [0, 1, 2, 3]
    # 20 % slower, band 0 comes in at 4.39 GHz and band 3 falls out at 2.54 GHz
    assert bench.trial_bands(ends(0.8), 25.0) == [0, 1, 2]


def test_trial_bands_need_both_ends():
    runs = ends()
    del runs[(5, 127, 25.0)]
    with pytest.raises(KeyError):
        bench.trial_bands(runs, 25.0)


def test_search_band_of_the_stub_ring(table):
    # trial frequencies 5.485, 4.571, 3.809, 3.174 GHz for bands 0 to 3
    assert bench.search_band(table, 3.0) == 3
    assert bench.search_band(table, 3.5) == 2
    assert bench.search_band(table, 4.5) == 1
    assert bench.search_band(table, 5.0) == 0
    # none fast at the trial code: band 0, as the logic falls back
    assert bench.search_band(table, 6.0) == 0


def test_lock_points_keep_their_spacing(table):
    chosen = bench.lock_points(table, set())
    for n in bench.DIVIDERS:
        target = n * bench.REFERENCE_GHZ
        band = bench.search_band(table, target)
        code = bench.first_fast_code(table, band, target)
        assert any(b == band and abs(c - code) <= bench.LOCK_POINT_CODES for b, c in chosen)
    for band in {b for b, _ in chosen}:
        codes = sorted(c for b, c in chosen if b == band)
        assert all(b - a > bench.LOCK_POINT_CODES for a, b in zip(codes, codes[1:]))
    # a measured point near a lock code takes its place
    band, code = chosen[0]
    assert (band, code) not in bench.lock_points(table, {(band, code + 1)})


def test_detector_figures_come_from_the_detector_runs(tmp_path, monkeypatch):
    calls = []

    def measured(corner, folder, log):
        calls.append((corner.name, folder))
        return {"detector_offset_ps": 4.7337, "detector_delay_ps": 41.7425, "detector_aperture_ps": 0.211896,
                "select_margin_ps": 30.5683, "cpu_minutes": 1.32, "aperture_bound": False}

    monkeypatch.setattr(bench.detector_runs, "measure", measured)
    corner = spice.Corner("ss", tmp_path, tmp_path, 0.665, 125.0, tmp_path)
    figures = bench.checked_detector_figures(bench.detector_figures(corner, tmp_path))
    assert calls == [("ss", tmp_path / "detector")]
    assert figures == {"detector_offset_ps": 4.7337, "detector_delay_ps": 41.7425, "detector_aperture_ps": 0.211896,
                       "select_margin_ps": 30.5683}


def test_detector_figures_fail_with_their_runs(tmp_path, monkeypatch):
    def failed(corner, folder, log):
        raise spice.SimulationError("the flip search found no decision")

    monkeypatch.setattr(bench.detector_runs, "measure", failed)
    with pytest.raises(spice.SimulationError):
        bench.detector_figures(spice.Corner("tt", tmp_path, tmp_path, 0.7, 25.0, tmp_path), tmp_path)


@pytest.mark.parametrize("change", [{"select_margin_ps": float("nan")}, {"detector_delay_ps": None},
                                    {"detector_offset_ps": "-3.45"}])
def test_checked_detector_figures_refuse_a_garbled_one(change):
    figures = {"detector_offset_ps": -3.45, "detector_delay_ps": 29.94, "detector_aperture_ps": 0.000244,
               "select_margin_ps": 37.7}
    assert bench.checked_detector_figures(figures) == figures
    with pytest.raises(ModelBenchError):
        bench.checked_detector_figures({**figures, **change})
    del figures["select_margin_ps"]
    with pytest.raises(ModelBenchError):
        bench.checked_detector_figures(figures)


def test_drift_keys_of_a_point():
    keys = bench.drift_keys([(3, 88, 96)], 25.0)
    assert keys == {(3, 88, 25.0), (3, 96, 25.0), (3, 88, 5.0), (3, 88, 45.0)}
    # ss at 125 C moves inward alone
    assert bench.drift_keys([(1, 120, 112)], 125.0) == {(1, 120, 125.0), (1, 112, 125.0), (1, 120, 105.0)}


def test_run_folder_is_named_from_the_root(tmp_path):
    assert bench.run_folder(bench.ROOT / "build" / "model_tt" / "spec") == "build/model_tt/spec"
    assert bench.run_folder(tmp_path) == str(tmp_path.resolve())
