from pathlib import Path

import numpy as np
import pytest

from benches import loop
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError

PERIOD = 1 / loop.REFERENCE_HZ


def test_settle_counts_cycles_from_the_step_to_the_last_excursion():
    edges = 1e-9 + np.arange(12) * PERIOD
    errors = np.full(12, 1e-12)
    errors[4] = -25e-12
    errors[6] = 7e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 3
    errors[6] = -7e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 3
    errors[6] = 1e-12
    assert loop.settle_cycles(edges, errors, edges[4]) == 1


def test_settle_needs_an_edge_after_the_step():
    edges = 1e-9 + np.arange(4) * PERIOD
    with pytest.raises(MeasurementError):
        loop.settle_cycles(edges, np.zeros(4), edges[-1] + 2 * PERIOD)


def trace(count, offset=50e-12):
    times = 1e-9 + np.arange(count) * PERIOD + offset
    return {"time_ps": times * 1e12, "early": np.arange(count) % 2, "miss": np.zeros(count),
            "integrator_code": 256 * (60 + np.arange(count) / 64), "dac_code": np.full(count, 60),
            "gain": np.full(count, 9), "decide": np.ones(count)}


@pytest.mark.parametrize("offset", [50e-12, -50e-12])
def test_cycle_table_takes_the_decision_read_at_the_next_reference_edge(offset):
    # the logic's edge may come before or after the injected edge at the mux pin
    steps = trace(6, offset)
    edges = 1e-9 + np.arange(5) * PERIOD
    rows = loop.cycle_table(edges, np.full(5, -2e-12), np.full(5, 12e-12), steps)
    assert len(rows) == 5
    assert [row["early"] for row in rows] == [1, 0, 1, 0, 1]
    assert rows[0]["integrator_code"] == pytest.approx(60 + 1 / 64)
    assert rows[0]["error_ps"] == pytest.approx(-2.0)
    assert rows[0]["select_margin_ps"] == pytest.approx(12.0)
    assert rows[0]["gain"] == 9


def test_cycle_table_drops_only_the_edge_after_the_last_logic_edge():
    steps = trace(5)
    edges = 1e-9 + np.arange(5) * PERIOD
    assert len(loop.cycle_table(edges, np.zeros(5), np.zeros(5), steps)) == 4


def test_cycle_table_rejects_a_missing_logic_edge():
    steps = trace(6)
    keep = np.arange(6) != 3
    steps = {key: value[keep] for key, value in steps.items()}
    edges = 1e-9 + np.arange(5) * PERIOD
    with pytest.raises(MeasurementError):
        loop.cycle_table(edges, np.zeros(5), np.zeros(5), steps)


TRACE_HEADER = "time_ps,early,miss,integrator_code,gain,dac_code,relock,run,inj_en,decide\n"


def test_read_trace(tmp_path):
    path = tmp_path / "trace.csv"
    path.write_text(TRACE_HEADER + "2015,1,0,15488,9,60,0,1,1,1\n4015,0,0,15492,9,61,0,1,1,1\n")
    steps = loop.read_trace(path)
    assert steps["integrator_code"].tolist() == [15488, 15492] and steps["early"].tolist() == [1, 0]


@pytest.mark.parametrize("text", ["", TRACE_HEADER, TRACE_HEADER.replace("gain", "gains") + "2015,1,0,15488,9,60,0,1,1,1\n",
                                  TRACE_HEADER + "2015,1,0,x,9,60,0,1,1,1\n", TRACE_HEADER + "2015,1,0,15488,9,60,0,1\n"])
def test_read_trace_rejects_a_garbled_trace(tmp_path, text):
    path = tmp_path / "trace.csv"
    path.write_text(text)
    with pytest.raises(SimulationError):
        loop.read_trace(path)


def test_read_trace_rejects_a_missing_trace(tmp_path):
    with pytest.raises(SimulationError):
        loop.read_trace(tmp_path / "missing.csv")


def test_deck_buffers_the_logic_inputs_and_stops_on_done(tmp_path):
    corner = Corner("tt", tmp_path / "h.sp", tmp_path / "n.sp", 0.7, 25.0, tmp_path)
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("")
    deck = loop.loop_deck(corner, vvp, [".ic v(x)=0"], 4, None, True)
    bridge_in = next(line for line in deck.splitlines() if line.startswith("alogic_in "))
    assert bridge_in.split("[")[1].split("]")[0].split() == ["ref_clock", "rst_n", "early_g", "miss_g", "div_g"]
    assert "Xclock_buffer vdd 0 ref_r ref_clock logic_clock_buffer" in deck
    for net, gated in (("early", "early_g"), ("miss", "miss_g"), ("div_out", "div_g")):
        assert f"Xinput_{net} vdd 0 {net} {gated} logic_gate_input" in deck
    assert "Vinj_en" not in deck and "stop when v(done) > 0.35" in deck
    assert "stop when" not in loop.loop_deck(corner, vvp, [".ic v(x)=0"], 4, None, False)


def test_zero_crossing_known_answer_in_either_order():
    points = [(97.0, -7.0e-12), (96.5, -4.0e-12)]
    assert loop.zero_crossing(*points) == pytest.approx(95.8333, abs=1e-3)
    assert loop.zero_crossing(*reversed(points)) == pytest.approx(95.8333, abs=1e-3)
    assert loop.zero_crossing((94.0, 3e-12), (96.0, -3e-12)) == pytest.approx(95.0)


def test_zero_crossing_rejects_a_rising_error_or_a_garbled_point():
    with pytest.raises(MeasurementError):
        loop.zero_crossing((94.0, -3e-12), (96.0, 3e-12))
    with pytest.raises(MeasurementError):
        loop.zero_crossing((95.0, -3e-12), (95.0, -5e-12))
    with pytest.raises(MeasurementError):
        loop.zero_crossing((95.0, float("nan")), (96.0, -5e-12))


def test_held_operating_point_takes_the_rounded_preset_and_the_bypass_of_a_coarse_start(tmp_path):
    corner = Corner("tt", tmp_path / "h.sp", tmp_path / "n.sp", 0.7, 25.0, tmp_path)
    deck = loop.operating_point_deck(corner, 5, 70.5, 3, {"vn": 0.3, "vp": 0.4})
    levels = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("Vlogic_")}
    assert sum(int(levels[f"code{bit}"] > 0.35) << bit for bit in range(7)) == 71
    assert levels["relock"] == 0.7 and levels["rst"] == 0.7 and levels["inj_en"] == 0.0
    deck = loop.operating_point_deck(corner, 5, 70.49, 9, {"vn": 0.3, "vp": 0.4})
    levels = {line.split()[1]: float(line.split()[3]) for line in deck.splitlines() if line.startswith("Vlogic_")}
    assert sum(int(levels[f"code{bit}"] > 0.35) << bit for bit in range(7)) == 70
    assert levels["relock"] == 0.0


def test_a_time_step_stop_runs_the_deck_again_at_a_tighter_tolerance(tmp_path, monkeypatch):
    corner = Corner("ff", tmp_path / "h.sp", tmp_path / "n.sp", 0.735, -40.0, tmp_path)
    decks = []

    def fake_run(deck, name, folder, timeout=None):
        decks.append(deck)
        if name == "operating_point":
            return ""
        if len(decks) == 2:
            (folder / "loop.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.6e-08\n")
            raise SimulationError("loop: ngspice exit code 1")
        return "liemdll_cosim: logic running\n"

    monkeypatch.setattr(loop.spice, "run", fake_run)
    filter_nodes = [".ic v(xmdll.vn)=0", ".ic v(xmdll.vp)=0", ".ic v(xmdll.xrefbuf.vn_replica)=0",
                    ".ic v(xmdll.xrefbuf.vp_replica)=0"]
    monkeypatch.setattr(loop, "initial_conditions", lambda path: [".ic v(x)=0", *filter_nodes])
    monkeypatch.setattr(loop.cosim, "compile_logic", lambda folder, parameters, trace: tmp_path / "logic.vvp")
    monkeypatch.setattr(loop.spice, "read_wrdata", lambda path: {})
    monkeypatch.setattr(loop, "read_trace", lambda path: {})
    (tmp_path / "logic.vvp").write_text("")
    loop.run_loop(corner, tmp_path / "run", 7, 40.0, 4, None, 9, {"vn": 0.3, "vp": 0.4}, True)
    assert "reltol=0.001" in decks[1] and "reltol=0.0005" in decks[2] and len(decks) == 3
    assert ".ic v(xmdll.vp)=0.4" in decks[1] and ".ic v(xmdll.vp)=0\n" not in decks[1]
    assert (tmp_path / "run" / "loop_stopped0.log").is_file()

    def failing_run(deck, name, folder, timeout=None):
        if name == "loop":
            (folder / "loop.log").write_text("Error: unknown subckt\n")
            raise SimulationError("loop: unknown subckt")
        return ""

    monkeypatch.setattr(loop.spice, "run", failing_run)
    with pytest.raises(SimulationError):
        loop.run_loop(corner, tmp_path / "other", 7, 40.0, 4, None, 9, {"vn": 0.3, "vp": 0.4}, True)


def raw_file(path, names, rows):
    header = "Title: settle\nPlotname: Transient Analysis\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
    header += "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names))
    path.write_bytes(header.encode() + b"Binary:\n" + np.array(rows, dtype=float).tobytes())


def test_settled_conditions_take_the_last_point_of_every_node(tmp_path):
    names = ["time"] + [f"v(xmdll.n{i})" for i in range(120)] + ["v(n.xmdll.xbbpd.nmind#di)", "i(vdd)"]
    rows = [[0.0] + [0.0] * 122, [3e-9] + [0.001 * i for i in range(120)] + [0.5, -1e-3]]
    raw_file(tmp_path / "settle.raw", names, rows)
    lines = loop.settled_conditions(tmp_path / "settle.raw")
    assert len(lines) == 120
    assert lines[7] == ".ic v(xmdll.n7)=0.007"


def test_settled_conditions_reject_a_missing_short_or_garbled_file(tmp_path):
    with pytest.raises(SimulationError):
        loop.settled_conditions(tmp_path / "missing.raw")
    names = ["time"] + [f"v(n{i})" for i in range(120)]
    raw_file(tmp_path / "short.raw", names, [[0.0] * 121])
    data = (tmp_path / "short.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-16])
    with pytest.raises(SimulationError):
        loop.settled_conditions(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_text("Title: settle\nNo. Points: 1\n")
    with pytest.raises(SimulationError):
        loop.settled_conditions(tmp_path / "garbled.raw")
    raw_file(tmp_path / "few.raw", ["time", "v(a)", "v(b)"], [[0.0, 0.1, 0.2]])
    with pytest.raises(SimulationError):
        loop.settled_conditions(tmp_path / "few.raw")


def stub_ring(monkeypatch, table):
    def ring_at(corner, band, code, folder):
        return {"frequency": table[band](code)}
    monkeypatch.setattr(loop, "ring_at", ring_at)
    monkeypatch.setattr(loop, "log", lambda message: None)


def linear_bands(top):
    # band b runs at top / 1.15**b at code 112 and 30 % slower at code 8
    return {band: (lambda code, band=band: top / 1.15 ** band * (0.7 + 0.3 * (code - 8) / 104)) for band in range(8)}


def test_choose_band_takes_the_slowest_band_above_target_at_the_trial_code(monkeypatch):
    # band 3 runs at 5.2 GHz at the trial code and band 4 at 4.52 GHz
    share = 0.7 + 0.3 * (loop.BAND_TRIAL_CODE - 8) / 104
    bands = linear_bands(5.2e9 * 1.15 ** 3 / share)
    assert bands[3](loop.BAND_TRIAL_CODE) == pytest.approx(5.2e9)
    stub_ring(monkeypatch, bands)
    band, (low_code, low), (high_code, high) = loop.choose_band(None, None)
    assert band == 3
    assert (low_code, high_code) == (loop.CODE_SPAN[0], loop.BAND_TRIAL_CODE)
    assert low["frequency"] < loop.TARGET_HZ < high["frequency"]


def test_choose_band_takes_the_slowest_band_at_the_last_band(monkeypatch):
    stub_ring(monkeypatch, linear_bands(18.0e9))
    assert loop.choose_band(None, None)[0] == 7


def test_choose_band_fails_when_no_band_reaches_the_target(monkeypatch):
    stub_ring(monkeypatch, linear_bands(4.9e9))
    with pytest.raises(SimulationError):
        loop.choose_band(None, None)


def test_choose_band_fails_when_the_band_runs_above_target_at_its_lowest_code(monkeypatch):
    stub_ring(monkeypatch, {band: (lambda code: 6.0e9) for band in range(8)})
    with pytest.raises(SimulationError):
        loop.choose_band(None, None)


def stub_trials(monkeypatch, lock_code, slope, select_timed_below=None, crash_at=None):
    """Trial errors on a line through lock_code, select-timed below a code, and a crashed run at one code."""
    trials = []

    def trial_error(corner, folder, band, index, trial_code, filters):
        trials.append(trial_code)
        if crash_at is not None and trial_code == crash_at:
            raise SimulationError("stub crash")
        if select_timed_below is not None and trial_code < select_timed_below:
            raise loop.SelectTimed("stub select-timed trial")
        return slope * (lock_code - trial_code), {"vn": 0.3 + 0.001 * trial_code, "vp": 0.4 - 0.001 * trial_code}

    monkeypatch.setattr(loop, "trial_error", trial_error)
    monkeypatch.setattr(loop, "ring_at", lambda corner, band, code, folder: {"vn": 0.3, "vp": 0.4})
    monkeypatch.setattr(loop, "log", lambda message: None)
    return trials


def test_calibration_known_answer_from_the_pair_of_first_trials(monkeypatch):
    trials = stub_trials(monkeypatch, 91.3, 10e-12)
    # free gain of 8.7 ps a code against a true 10 ps a code
    code, filters, gain = loop.calibrate(None, Path("calibration"), 2, 90.2, {}, 8.7e-12 * loop.REFERENCE_HZ)
    assert sorted(trials) == [93, 95]
    assert code == pytest.approx(91.3, abs=1e-9)
    assert filters["vn"] == pytest.approx(0.3 + 0.0913, abs=1e-9)
    assert filters["vp"] == pytest.approx(0.4 - 0.0913, abs=1e-9)
    # the code gain is the trials' slope, not the free ring's
    assert gain == pytest.approx(10e-12 * loop.REFERENCE_HZ)


def test_calibration_takes_a_late_lower_trial_that_the_select_did_not_time(monkeypatch):
    trials = stub_trials(monkeypatch, 93.5, 10e-12)
    code, _, _ = loop.calibrate(None, Path("calibration"), 2, 90.2, {}, 8.7e-12 * loop.REFERENCE_HZ)
    assert sorted(trials) == [93, 95]
    assert code == pytest.approx(93.5, abs=1e-9)


def test_calibration_takes_a_pair_that_straddles_lock_inside_the_margin(monkeypatch):
    # the upper trial is early by 1.5 ps, under the margin, and the lower one late
    trials = stub_trials(monkeypatch, 94.85, 10e-12)
    code, _, gain = loop.calibrate(None, Path("calibration"), 2, 90.2, {}, 8.7e-12 * loop.REFERENCE_HZ)
    assert sorted(trials) == [93, 95]
    assert code == pytest.approx(94.85, abs=1e-9)
    assert gain == pytest.approx(10e-12 * loop.REFERENCE_HZ)


def test_calibration_moves_up_when_both_trials_are_late_inside_the_margin(monkeypatch):
    trials = stub_trials(monkeypatch, 95.1, 10e-12)
    code, _, _ = loop.calibrate(None, Path("calibration"), 2, 90.2, {}, 8.7e-12 * loop.REFERENCE_HZ)
    assert sorted(trials[:2]) == [93, 95]
    assert len(trials) == 4
    assert code == pytest.approx(95.1, abs=1e-9)


def test_calibration_places_a_second_trial_when_the_select_timed_the_lower_one(monkeypatch):
    trials = stub_trials(monkeypatch, 93.5, 10e-12, select_timed_below=93.2)
    code, _, gain = loop.calibrate(None, Path("calibration"), 2, 90.2, {}, 8.7e-12 * loop.REFERENCE_HZ)
    assert sorted(trials[:2]) == [93, 95]
    # the second trial lies half a code fast of the upper trial's prediction
    assert trials[2] == pytest.approx(95 - 15e-12 / 8.7e-12 + loop.SECOND_TRIAL_CODES)
    assert len(trials) == 3
    assert code == pytest.approx(93.5, abs=1e-9)
    assert gain == pytest.approx(10e-12 * loop.REFERENCE_HZ)


def test_calibration_moves_the_first_trial_up_past_a_select_timed_or_late_ring(monkeypatch):
    trials = stub_trials(monkeypatch, 96.0, 10e-12, select_timed_below=95)
    code, _, _ = loop.calibrate(None, Path("calibration"), 2, 89.5, {}, 10e-12 * loop.REFERENCE_HZ)
    # 92 and 94 are select-timed, 98 is early
    assert sorted(trials[:2]) == [92, 94]
    assert trials[2] == 98
    assert code == pytest.approx(96.0, abs=1e-9)


def test_calibration_moves_up_while_the_ring_is_on_time_or_late(monkeypatch):
    trials = stub_trials(monkeypatch, 99.0, 10e-12)
    code, _, _ = loop.calibrate(None, Path("calibration"), 2, 89.5, {}, 10e-12 * loop.REFERENCE_HZ)
    assert sorted(trials[:2]) == [92, 94]
    assert trials[2:4] == [98, 102]
    assert code == pytest.approx(99.0, abs=1e-9)


def test_calibration_fails_when_no_first_trial_is_early(monkeypatch):
    trials = stub_trials(monkeypatch, 110.0, 10e-12)
    with pytest.raises(SimulationError, match="not early"):
        loop.calibrate(None, Path("calibration"), 2, 89.5, {}, 10e-12 * loop.REFERENCE_HZ)
    assert sorted(trials[:2]) == [92, 94]
    assert trials[2:] == [98, 102]


def test_calibration_does_not_retry_a_crashed_trial(monkeypatch):
    trials = stub_trials(monkeypatch, 91.3, 10e-12, crash_at=94)
    with pytest.raises(SimulationError, match="stub crash"):
        loop.calibrate(None, Path("calibration"), 2, 89.5, {}, 10e-12 * loop.REFERENCE_HZ)
    assert sorted(trials) == [92, 94]


def test_calibration_fails_past_the_top_of_the_band(monkeypatch):
    stub_trials(monkeypatch, 200.0, 10e-12)
    with pytest.raises(SimulationError, match="past the top"):
        loop.calibrate(None, Path("calibration"), 2, 112.5, {}, 10e-12 * loop.REFERENCE_HZ)


def correction_rows(errors_ps, decisions, codes, decided=None):
    decided = decided or [1] * len(errors_ps)
    return [{"error_ps": error, "early": early, "integrator_code": code, "decide": decide}
            for error, early, code, decide in zip(errors_ps, decisions, codes, decided)]


def test_corrections_known_answer_in_both_directions():
    rows = correction_rows([-40.0, 1.0, 12.0, -2.0], [1, 0, 0, 1], [91.0, 90.98, 90.99, 91.01])
    # the 1 ps and the last cycle are not judged, the early and the late excursion are right
    assert loop.corrections(rows) == [True, True]


def test_corrections_catch_a_swapped_decision_or_step():
    assert loop.corrections(correction_rows([-40.0, 0.0], [0, 0], [91.0, 90.98])) == [False]
    assert loop.corrections(correction_rows([-40.0, 0.0], [1, 0], [91.0, 91.02])) == [False]
    assert loop.corrections(correction_rows([40.0, 0.0], [0, 0], [91.0, 90.98])) == [False]
    assert loop.corrections(correction_rows([40.0, 0.0], [0, 0], [91.0, 91.0])) == [False]


def test_corrections_in_a_waiting_cycle_judge_the_decision_and_a_held_code():
    # the second excursion falls in the cycle after a coarse step, where the logic takes no step
    rows = correction_rows([-40.0, -30.0, 0.0], [1, 1, 0], [91.0, 90.0, 90.0], decided=[1, 0, 1])
    assert loop.corrections(rows) == [True, True]
    assert loop.corrections(correction_rows([-40.0, -30.0, 0.0], [1, 0, 0], [91.0, 90.0, 90.0],
                                            decided=[1, 0, 1])) == [True, False]
    assert loop.corrections(correction_rows([-40.0, -30.0, 0.0], [1, 1, 0], [91.0, 90.0, 89.0],
                                            decided=[1, 0, 1])) == [True, False]


def test_corrections_judge_only_errors_beyond_the_threshold():
    assert loop.corrections(correction_rows([-9.0, 9.0, 0.0], [0, 1, 0], [91.0, 91.0, 91.0])) == []


def test_filter_preset_replaces_the_filter_nodes_and_keeps_the_rest():
    initial = [".ic v(xmdll.vn)=0.2", ".ic v(xmdll.n1)=0.7", ".ic v(xmdll.xrefbuf.vn_replica)=0.21",
               ".ic v(xmdll.vp)=0.5", ".ic v(xmdll.xrefbuf.vp_replica)=0.49"]
    lines = loop.preset_filters(initial, {"vn": 0.38, "vp": 0.31})
    assert ".ic v(xmdll.n1)=0.7" in lines
    assert sorted(lines) == sorted([".ic v(xmdll.n1)=0.7", ".ic v(xmdll.vn)=0.38", ".ic v(xmdll.xrefbuf.vn_replica)=0.38",
                                    ".ic v(xmdll.vp)=0.31", ".ic v(xmdll.xrefbuf.vp_replica)=0.31"])


def test_filter_preset_needs_every_filter_node():
    initial = [".ic v(xmdll.vn)=0.2", ".ic v(xmdll.vp)=0.5", ".ic v(xmdll.xrefbuf.vp_replica)=0.49"]
    with pytest.raises(SimulationError, match="filter node"):
        loop.preset_filters(initial, {"vn": 0.38, "vp": 0.31})


def test_reference_source_steps_known_answer():
    corner = Corner("tt", Path("h.sp"), Path("n.sp"), 0.7, 25.0, Path("."))
    points = [float(value) for value in loop.reference_source(corner, 8, 0.5e-9, 2, 5).split()]
    # each edge gives four corners after the first point; the rising edge starts the first of them
    rises, falls = points[2::8], points[6::8]
    period = 1 / loop.REFERENCE_HZ
    expected = [0.5e-9 + k * period + (loop.PHASE_STEP_S if k >= 2 else 0) + (loop.CHECK_STEP_S if k >= 5 else 0)
                for k in range(8)]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.array(falls) - np.array(rises) == pytest.approx(period / 2, abs=1e-15)
    assert loop.CHECK_STEP_S > 0
    assert loop.edge_time(3) == pytest.approx(loop.START_S + 3 * period)


def test_a_failed_operating_point_sends_later_runs_at_the_corner_to_the_settle_transient(tmp_path, monkeypatch):
    corner = Corner("ff", tmp_path / "h.sp", tmp_path / "n.sp", 0.735, -40.0, tmp_path)
    other = Corner("tt", tmp_path / "h.sp", tmp_path / "n.sp", 0.7, 25.0, tmp_path)
    names = []

    def fake_run(deck, name, folder, timeout=None):
        names.append(name)
        if name == "operating_point" and "0.735" in deck:
            raise SimulationError("operating_point: ngspice exit code 1")
        return ""

    monkeypatch.setattr(loop, "OPERATING_POINT_FAILED", set())
    monkeypatch.setattr(loop.spice, "run", fake_run)
    monkeypatch.setattr(loop, "settled_conditions", lambda path: ["settled"])
    monkeypatch.setattr(loop, "initial_conditions", lambda path: ["held"])
    monkeypatch.setattr(loop, "log", lambda message: None)
    filters = {"vn": 0.38, "vp": 0.31}
    assert loop.held_state(corner, tmp_path, 4, 101.0, 9, filters) == ["settled"]
    assert loop.held_state(corner, tmp_path, 4, 101.0, 9, filters) == ["settled"]
    assert loop.held_state(other, tmp_path, 2, 91.0, 9, filters) == ["held"]
    assert names == ["operating_point", "settle", "settle", "operating_point"]


def curved_ring(exponent):
    def ring_at(corner, band, code, folder):
        return {"frequency": loop.TARGET_HZ * (0.8 + 0.2 * (code / 90.3) ** exponent)}
    return ring_at


def test_fine_sweep_ends_on_the_two_codes_around_the_target(monkeypatch):
    ring_at = curved_ring(1.5)
    monkeypatch.setattr(loop, "ring_at", ring_at)
    code, runs, gain = loop.fine_sweep(None, 2, None, (8, ring_at(None, 2, 8, None)), (112, ring_at(None, 2, 112, None)))
    assert 90 < code < 91 and abs(code - 90.3) < 0.01
    assert {90, 91} <= set(runs) and len(runs) <= 6
    assert gain == pytest.approx((runs[91]["frequency"] - runs[90]["frequency"]) / loop.TARGET_HZ)


def test_fine_sweep_fails_on_a_frequency_that_falls_with_code(monkeypatch):
    def falling(corner, band, code, folder):
        return {"frequency": loop.TARGET_HZ * (1.2 - 0.4 * code / 112)}
    monkeypatch.setattr(loop, "ring_at", falling)
    with pytest.raises(Exception):
        loop.fine_sweep(None, 2, None, (112, falling(None, 2, 112, None)), (8, falling(None, 2, 8, None)))


# blocks of the settling run fitted from the transistor run

def fit_corner(tmp_path):
    return Corner("tt", tmp_path / "h.sp", tmp_path / "n.sp", 0.7, 25.0, tmp_path,
                  params={"res_factor": 1.1, "cap_factor": 0.9, "wire_cap": 0.15e-15})


def transistor_waves(clock_to_early=45e-12, select_delay=61e-12, cycles=6):
    """ref_g every reference period, sel opening 40 ps before it, fb falling every ring period with one fall
    select_delay before each sel rise, and early changing clock_to_early after every other ref_g edge."""
    t = np.arange(0, (cycles + 1) * PERIOD, 1e-12)
    references = 1e-9 + PERIOD * np.arange(cycles)
    ref_g = np.zeros_like(t)
    sel = np.zeros_like(t)
    early = np.zeros_like(t)
    for k, edge in enumerate(references):
        ref_g[(t >= edge) & (t < edge + PERIOD / 2)] = 0.7
        sel[(t >= edge - 40e-12) & (t < edge + 60e-12)] = 0.7
        if k % 2:
            early[(t >= edge + clock_to_early) & (t < edge + PERIOD + clock_to_early)] = 0.7
    first_fall = references[0] - 40e-12 - select_delay
    phase = (t - first_fall) % 200e-12
    fb = np.where(phase < 100e-12, 0.0, 0.7)
    return {"time": t + 0.25e-12, "v(xmdll.ref_g)": ref_g, "v(early)": early, "v(xmdll.fb)": fb, "v(xmdll.sel)": sel}


def decision_rows(flip=0.6e-12):
    errors = [-3e-12, 2e-12, -1e-12, 0.2e-12, 1.2e-12, -0.4e-12]
    return [{"reference_edge_ns": (1e-9 + k * PERIOD) * 1e9, "error_ps": error * 1e12, "early": int(error < flip)}
            for k, error in enumerate(errors)]


def test_fitted_blocks_known_answer(tmp_path):
    corner = fit_corner(tmp_path)
    fitted = loop.fitted_blocks(corner, transistor_waves(), decision_rows(), 0.5e-9, (16e-9, 2e-9))
    # the flip lies midway between the nearest early and late errors
    assert fitted["detector_offset"] == pytest.approx(0.7e-12, abs=0.01e-12)
    assert fitted["detector_delay"] == pytest.approx(45e-12 - loop.loop_behavioural.DECISION_OVERHEAD, abs=1e-12)
    assert fitted["divider_delay"] == pytest.approx(61e-12 - loop.loop_behavioural.SELECT_OVERHEAD, abs=1e-12)
    capacitance = loop.loop_behavioural.Blocks().capacitance * 0.9
    assert fitted["resistance"] == pytest.approx(16e-9 / capacitance / 1.1)
    assert fitted["bypass"] == pytest.approx(2e-9 / capacitance)
    later = loop.fitted_blocks(corner, transistor_waves(clock_to_early=60e-12, select_delay=75e-12),
                               decision_rows(flip=-2e-12), 0.5e-9, (16e-9, 2e-9))
    assert later["detector_offset"] == pytest.approx(-2e-12, abs=0.01e-12)
    assert later["detector_delay"] - fitted["detector_delay"] == pytest.approx(15e-12, abs=1e-12)
    assert later["divider_delay"] - fitted["divider_delay"] == pytest.approx(14e-12, abs=1e-12)


def test_fitted_blocks_fail_on_a_one_sided_run_or_a_delay_inside_the_bridges(tmp_path):
    corner = fit_corner(tmp_path)
    one_sided = [{**row, "early": 1} for row in decision_rows()]
    with pytest.raises(MeasurementError):
        loop.fitted_blocks(corner, transistor_waves(), one_sided, 0.5e-9, (16e-9, 2e-9))
    with pytest.raises(MeasurementError):
        loop.fitted_blocks(corner, transistor_waves(clock_to_early=5e-12), decision_rows(), 0.5e-9, (16e-9, 2e-9))


def test_the_fitted_offset_reaches_the_behavioural_ring():
    fitted = {"detector_offset": -2e-12, "detector_delay": 40e-12, "divider_delay": 50e-12, "resistance": 16e3,
              "bypass": 2e3}
    blocks = loop.model_blocks(60.3, 0.003, fitted)
    assert (blocks.detector_offset, blocks.detector_delay, blocks.divider_delay) == (-2e-12, 40e-12, 50e-12)
    assert (blocks.f0, blocks.gain, blocks.center) == (loop.TARGET_HZ, 0.003, 60.3)
    assert "v(free)>=20.01 ?" in loop.loop_behavioural.ring_model(blocks, 0.7, 20)
    moved = loop.model_blocks(60.3, 0.003, {**fitted, "detector_offset": 2e-12})
    assert "v(free)>=19.99 ?" in loop.loop_behavioural.ring_model(moved, 0.7, 20)


# return map from the cycles after the check step

def stepped_rows(settled, ratio, step=-20e-12):
    window = [{"error_ps": (settled + 0.3e-12 * (-1) ** k) * 1e12} for k in range(loop.IN_LOCK_CYCLES)]
    stepped = [{"error_ps": (settled + step * ratio ** k) * 1e12} for k in range(loop.RETURN_MAP_CYCLES)]
    seek = [{"error_ps": 9.0} for _ in range(loop.SEEK_CYCLES)]
    return seek + window + stepped


@pytest.mark.parametrize("ratio", [-0.3, 0.4])
def test_return_map_known_answer_about_the_cycles_in_lock(capsys, ratio):
    assert loop.return_map(stepped_rows(-1e-12, ratio)) == pytest.approx(ratio, abs=0.01)
    assert f"return_map_slope = {ratio:.3f}" in capsys.readouterr().out


def test_return_map_fails_on_a_short_run():
    with pytest.raises(MeasurementError):
        loop.return_map(stepped_rows(-1e-12, -0.3)[:-1])
