from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop
from sim.measure import MeasurementError
from sim.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LIMIT_PCT = 20.0
CORNERS = ["tt", "ss", "ff"]


def recorded(corner):
    return (loop.read_record_figures(CASES / f"loop_agreement_{corner}.csv"),
            loop.read_cycle_table(CASES / f"loop_cycles_{corner}.csv"))


@pytest.mark.parametrize("corner", CORNERS)
def test_recorded_cases_name_their_run(corner):
    for name in (f"loop_agreement_{corner}.csv", f"loop_cycles_{corner}.csv"):
        first = (CASES / name).read_text().splitlines()[0]
        assert first.startswith("# ") and "schematic" in first and "commit" in first


# The model as the recorded runs built it took the calibration's gain raised by one less the return map's slope
# and the eight-code rise of the bypassed filter both ways, and gives the figure that its run printed. The present
# bench takes the free ring's gain about the lock code and the bypassed filter's one-code rise and fall there.
PRESENT_PCT = {"tt": 15.20, "ss": 12.68, "ff": 23.34}


def calibration_gain(figures):
    return (1 - figures["return_map_slope"]) * figures["code_gain_pct"] / 100


def present(corner, folder, gain_scale=1.0, figures=None):
    recorded_figures, rows = recorded(corner)
    figures = figures or recorded_figures
    return loop.recorded_agreement(corner, figures, rows, folder, loop.recorded_free_ring_gain(figures), gain_scale,
                                   code_steps=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_model_as_the_recorded_run_built_it_gives_the_recorded_figure(tmp_path, corner):
    figures, rows = recorded(corner)
    error_pct = loop.recorded_agreement(corner, figures, rows, tmp_path, calibration_gain(figures))
    assert error_pct == pytest.approx(figures["model_error_pct"], abs=0.01)


def test_a_fall_time_equal_to_the_rise_leaves_the_recorded_figure(tmp_path):
    figures, rows = recorded("tt")
    same = {**figures, "bypass_rise_ns": figures["bypass_ns"], "bypass_fall_ns": figures["bypass_ns"]}
    error_pct = loop.recorded_agreement("tt", same, rows, tmp_path, calibration_gain(figures), code_steps=True)
    assert error_pct == pytest.approx(figures["model_error_pct"], abs=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_present_model_gives_the_offline_figure(tmp_path, corner):
    assert present(corner, tmp_path) == pytest.approx(PRESENT_PCT[corner], abs=0.01)


def test_a_swapped_rise_and_fall_moves_the_figure(tmp_path):
    figures, _ = recorded("tt")
    swapped = {**figures, "bypass_rise_ns": figures["bypass_fall_ns"], "bypass_fall_ns": figures["bypass_rise_ns"]}
    assert present("tt", tmp_path, figures=swapped) > PRESENT_PCT["tt"] + 5


@pytest.mark.parametrize("corner", CORNERS)
def test_model_with_the_ring_gain_doubled_about_the_lock_code_fails_the_limit(tmp_path, corner):
    doubled = present(corner, tmp_path, gain_scale=2.0)
    assert doubled > LIMIT_PCT
    assert doubled > PRESENT_PCT[corner]


# A listed miss: at ss the model with its ring gain halved about the lock code gives 18.43 %, inside the limit.
HALVED_GAIN_MISS = pytest.mark.xfail(reason="at ss the halved gain gives 18.43 %, inside the 20 % limit",
                                     strict=True)


@pytest.mark.parametrize("corner", ["tt", pytest.param("ss", marks=HALVED_GAIN_MISS), "ff"])
def test_model_with_the_ring_gain_halved_about_the_lock_code_fails_the_limit(tmp_path, corner):
    assert present(corner, tmp_path, gain_scale=0.5) > LIMIT_PCT


# free ring gain about the lock code

def free_runs(frequencies):
    return {code: {"frequency": value} for code, value in frequencies.items()}


def test_free_ring_gain_known_answer_from_the_nearest_runs_on_each_side():
    # 1 % a code between codes 59 and 61, and far runs that would give another gain
    runs = free_runs({8: 3.8e9, 61: 5.1e9, 59: 5.0e9, 88: 5.5e9, 57: 4.0e9})
    assert loop.free_ring_gain(runs, 59.8) == pytest.approx(0.01)
    reordered = free_runs(dict(reversed(list({8: 3.8e9, 61: 5.1e9, 59: 5.0e9, 88: 5.5e9, 57: 4.0e9}.items()))))
    assert loop.free_ring_gain(reordered, 59.8) == pytest.approx(0.01)
    assert loop.free_ring_gain(runs, 58.5) == pytest.approx(0.1)


def test_recorded_free_ring_gain_of_tt():
    figures, _ = recorded("tt")
    assert loop.recorded_free_ring_gain(figures) == pytest.approx((5.078927 - 5.041958) / 5.0 / 2)


@pytest.mark.parametrize("frequencies, code", [
    ({59: 5.0e9, 61: 5.1e9}, 61.5),
    ({59: 5.0e9, 61: 5.1e9}, 58.5),
    ({59: 5.1e9, 61: 5.0e9}, 59.8),
    ({59: 5.0e9, 61: float("nan")}, 59.8),
    ({59: 5.0e9, 61: 5.0e9}, 59.8),
])
def test_free_ring_gain_fails_without_a_rising_pair_about_the_code(frequencies, code):
    with pytest.raises(MeasurementError):
        loop.free_ring_gain(free_runs(frequencies), code)


# step response cycles

def test_step_response_rows_start_at_the_cycle_before_the_step():
    _, rows = recorded("tt")
    live = rows[loop.FROZEN_CYCLES:]
    stepped = loop.step_response_rows(live)
    assert len(stepped) == loop.STEP_RESPONSE_CYCLES + 1
    assert [round(row["error_ps"], 2) for row in stepped[:3]] == [1.78, -18.88, 6.20]
    assert stepped[1]["integrator_code"] == pytest.approx(59.6797)


def test_step_response_rows_need_the_decisions_at_one_code():
    _, rows = recorded("tt")
    live = [dict(row) for row in rows[loop.FROZEN_CYCLES:]]
    for row in live[loop.SEEK_CYCLES + loop.IN_LOCK_CYCLES:]:
        row["gain"] = loop.TRACKING_GAIN
    with pytest.raises(MeasurementError):
        loop.step_response_rows(live)
    with pytest.raises(MeasurementError):
        loop.step_response_rows(rows[loop.FROZEN_CYCLES:-1])


def test_a_model_that_cannot_build_fails(tmp_path):
    _, rows = recorded("tt")
    with pytest.raises(MeasurementError):
        loop.agreement_error_pct(tmp_path, 2, rows[loop.FROZEN_CYCLES:], -0.28, 59.78)


# recorded tables

def write_case(tmp_path, name, change):
    lines = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[-1]],
    lambda lines: lines[:20] + [lines[20].replace(lines[20].split(",")[1], "fast")] + lines[21:],
    lambda lines: lines[:20] + [lines[20].replace(lines[20].split(",")[1], "nan")] + lines[21:],
    lambda lines: lines[:20] + [lines[20].replace(lines[20].split(",")[2], "nan")] + lines[21:],
    lambda lines: lines[:20] + [lines[20].rsplit(",", 1)[0]] + lines[21:],
    lambda lines: lines[:20] + [lines[20] + ",3"] + lines[21:],
    lambda lines: [lines[0], lines[1].replace("error_ps", "error")] + lines[2:],
])
def test_garbled_or_short_cycle_table_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        loop.read_cycle_table(write_case(tmp_path, "loop_cycles_tt.csv", change))


def test_cycle_table_keeps_the_nan_margin_of_a_frozen_cycle():
    rows = loop.read_cycle_table(CASES / "loop_cycles_tt.csv")
    assert rows[0]["select_margin_ps"] != rows[0]["select_margin_ps"]
    assert rows[0]["error_ps"] == pytest.approx(191.1639)
    assert rows[loop.FROZEN_CYCLES]["early"] == 1 and rows[loop.FROZEN_CYCLES]["dac_code"] == 60


@pytest.mark.parametrize("change", [
    lambda lines: [line for line in lines if not line.startswith("lock_code,")],
    lambda lines: [line.replace("0.254040", "fast").replace("0.25404", "fast") for line in lines],
    lambda lines: [line.replace("-0.280068", "nan") for line in lines],
    lambda lines: [line for line in lines if not line.startswith("free_ring_ghz_above,")],
    lambda lines: [line for line in lines if not line.startswith("bypass_fall_ns,")],
    lambda lines: [lines[0], "name,value"] + lines[2:],
])
def test_garbled_or_missing_figure_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        loop.read_record_figures(write_case(tmp_path, "loop_agreement_tt.csv", change))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        loop.read_cycle_table(tmp_path / "loop_cycles_tt.csv")
    with pytest.raises(MeasurementError):
        loop.read_record_figures(tmp_path / "loop_agreement_tt.csv")


# one-code steps of the bypassed filter

def filter_waves(rise, fall):
    """vn and vp of one-code steps up and down, vp the faster; the deck's codes pick the time constant."""
    def fake_run(deck, name, folder):
        folder.mkdir(parents=True, exist_ok=True)
        up = "Vcode0 code0 0 PWL(0 0.7 " in deck
        (folder / "tau.txt").write_text(str(rise if up else fall))
        return ""

    def fake_read(path):
        tau = float((Path(path).parent / "tau.txt").read_text())
        t = np.linspace(0, 160e-9, 16001)
        settled = np.where(t < 40e-9, 0.0, 1 - np.exp(-(t - 40e-9) / tau))
        return {"time": t, "v(vn)": 0.32 + 1e-3 * settled, "v(vp)": 0.36 - 1e-3 * np.where(
            t < 40e-9, 0.0, 1 - np.exp(-(t - 40e-9) / (tau / 2)))}
    return fake_run, fake_read


def test_code_step_time_constants_known_answer_in_order(tmp_path, monkeypatch, capsys):
    # code 59.78 steps between 59 and 60, and bit 0 rises from 59 (0111011) to 60 (0111100)
    fake_run, fake_read = filter_waves(1e-9, 2.5e-9)
    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop.spice, "read_wrdata", fake_read)
    corner = SimpleNamespace(header="h.spice", netlist="c.spice", vdd=0.7)
    rise, fall = loop.code_step_time_constants(corner, tmp_path, 59.78)
    assert rise == pytest.approx(1e-9, rel=0.02)
    assert fall == pytest.approx(2.5e-9, rel=0.02)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["filter_step_59_60", "filter_step_60_59"]
    assert "bypass_fall_ns = 2.5" in capsys.readouterr().out


def test_code_step_time_constants_fail_on_a_failed_or_unsettled_run(tmp_path, monkeypatch):
    corner = SimpleNamespace(header="h.spice", netlist="c.spice", vdd=0.7)

    def failing_run(deck, name, folder):
        raise SimulationError("ngspice exit code 1")
    monkeypatch.setattr(loop.spice, "run", failing_run)
    with pytest.raises(SimulationError):
        loop.code_step_time_constants(corner, tmp_path, 59.78)
    fake_run, fake_read = filter_waves(1e-9, 80e-9)
    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop.spice, "read_wrdata", fake_read)
    with pytest.raises(MeasurementError):
        loop.code_step_time_constants(corner, tmp_path, 59.78)


@pytest.mark.parametrize("frequencies, expected", [({59: 5.0e9, 61: 5.1e9}, 0.01), ({58: 4.9e9, 59: 5.0e9}, None)])
def test_block_fits_give_the_free_ring_gain_or_leave_it_out(tmp_path, monkeypatch, frequencies, expected):
    monkeypatch.setattr(loop, "choose_band", lambda corner, folder: (2, None, None))
    monkeypatch.setattr(loop, "fine_sweep", lambda corner, band, folder, below, above: (57.0, free_runs(frequencies),
                                                                                        0.004))
    monkeypatch.setattr(loop, "calibrate", lambda corner, folder, band, code, runs, gain: (59.8, {}, 0.0025))
    monkeypatch.setattr(loop, "log", lambda message: None)
    band, code, _, code_gain, ring_gain = loop.block_fits(None, tmp_path)
    assert (band, code, code_gain) == (2, 59.8, 0.0025)
    assert ring_gain == (pytest.approx(expected) if expected else None)
