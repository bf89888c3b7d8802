import numpy as np
import pytest

from benches import loop_behavioural as loop
from sim.spice import SimulationError

F0 = 5.0e9


def row(cycle, decision, code, error_ps):
    return {"cycle": cycle, "decision": decision, "code": code, "gain": 9, "error_ps": error_ps}


def locked_log(cycles=40, step_cycle=4):
    # alternating pairs of decisions, a small error and a steady code, with one phase step
    log = []
    for cycle in range(1, cycles + 1):
        decision = "early" if (cycle // 2) % 2 else "late"
        error = (-0.5 if decision == "early" else 0.5)
        if cycle == step_cycle:
            error = -25.0
        log.append(row(cycle, decision, 60.3 + 0.01 * (cycle % 3), error))
    return log


# lock criterion

def test_locked_log_is_locked_and_settles_after_the_step():
    figures = loop.lock_figures(locked_log())
    assert figures == {"locked": 1, "final_code": pytest.approx(60.3 + 0.01 * (40 % 3)), "settle_cycles": 5}


def test_error_over_the_limit_in_the_window_unlocks_and_delays_settling():
    log = locked_log()
    log[-3]["error_ps"] = 3.5
    figures = loop.lock_figures(log)
    assert figures["locked"] == 0 and figures["settle_cycles"] == log[-2]["cycle"]
    log[-3]["error_ps"] = -3.5
    assert loop.lock_figures(log)["locked"] == 0
    log[-3]["error_ps"] = 2.9
    assert loop.lock_figures(log)["locked"] == 1


def test_error_on_the_last_cycle_never_settles():
    log = locked_log()
    log[-1]["error_ps"] = 4.0
    assert loop.lock_figures(log)["settle_cycles"] is None


def test_run_of_nine_unlocks_and_run_of_eight_does_not():
    for length, expected in ((9, 0), (8, 1)):
        log = locked_log()
        for item in log[-12:-12 + length]:
            item["decision"] = "early"
        log[-12 + length]["decision"] = "late"
        assert loop.lock_figures(log)["locked"] == expected, length


def test_one_sided_decisions_unlock():
    log = locked_log()
    for item in log[-16:]:
        item["decision"] = "late" if item["decision"] == "early" else item["decision"]
    assert loop.lock_figures(log)["locked"] == 0


def test_integer_code_span_of_three_unlocks_in_either_order():
    for first, last in ((58.9, 61.2), (61.2, 58.9)):
        log = locked_log()
        log[-10]["code"] = first
        log[-5]["code"] = last
        assert loop.lock_figures(log)["locked"] == 0
    log = locked_log()
    log[-10]["code"] = 59.9
    log[-5]["code"] = 61.99
    assert loop.lock_figures(log)["locked"] == 1


def test_short_or_garbled_logs_fail():
    with pytest.raises(SimulationError):
        loop.lock_figures(locked_log(cycles=15, step_cycle=2))
    log = locked_log()
    log[20]["error_ps"] = float("nan")
    with pytest.raises(SimulationError):
        loop.lock_figures(log)


def test_longest_run():
    assert loop.longest_run(["early", "late", "late", "late", "early", "early"]) == 3
    assert loop.longest_run(["late"] * 5 + ["early"] * 6) == 6
    assert loop.longest_run([]) == 0


# per-cycle error from the ring's cycle count

def synthetic_run(extra_cycles, release_edge=2, edges=12):
    """Trace and waves of a ring at exactly N cycles a reference period, with extra cycles at chosen edges."""
    reference = loop.reference_edges(edges)
    time = np.arange(0.0, reference[-1] + loop.REFERENCE_PERIOD, 1e-12)
    cycles = F0 * time
    starts = F0 * reference.copy()
    for edge, extra in extra_cycles.items():
        starts[edge:] += extra
    index = np.searchsorted(reference, time, side="right") - 1
    start = np.where(index >= 0, starts[np.maximum(index, 0)], 0.0)
    trace = [{"time_ps": round((edge_time + 15e-12) * 1e12), "early": edge % 2, "miss": 0,
              "integrator_code": 15488 + edge, "gain": 9, "dac_code": 60, "relock": 0,
              "run": int(edge > release_edge), "inj_en": int(edge > release_edge), "decide": 1} for edge, edge_time in enumerate(reference)]
    return trace, reference, time, start, cycles


def test_cycle_log_error_sign_and_size():
    # 0.1 cycle too many at 5 GHz is the ring's own edge 20 ps before the reference: early, negative
    trace, edges, time, start, cycles = synthetic_run({6: 0.1, 8: -0.05})
    log = loop.cycle_log(trace, edges, time, start, cycles)
    errors = {item["cycle"]: item["error_ps"] for item in log}
    # run shows first at edge 3, the restart edge, so cycle 1 is edge 4
    release = 3
    assert errors[6 - release] == pytest.approx(-20.0, abs=0.05)
    assert errors[8 - release] == pytest.approx(10.0, abs=0.05)
    assert all(abs(value) < 0.05 for cycle, value in errors.items() if cycle not in (6 - release, 8 - release))


def test_cycle_log_starts_after_release_and_pairs_decision_with_next_edge():
    trace, edges, time, start, cycles = synthetic_run({})
    log = loop.cycle_log(trace, edges, time, start, cycles)
    assert log[0]["cycle"] == 1
    # run shows first at edge 3, where the ring restarts; cycle 1 is edge 4, the first framed injection, whose
    # decision and code appear in the trace line of edge 5
    assert log[0]["decision"] == "early" and log[0]["code"] == pytest.approx((15488 + 5) / 256)
    assert log[1]["decision"] == "late"


def test_cycle_log_rejects_a_trace_off_the_reference():
    trace, edges, time, start, cycles = synthetic_run({})
    trace[5]["time_ps"] += 2500
    with pytest.raises(SimulationError):
        loop.cycle_log(trace, edges, time, start, cycles)
    trace, edges, time, start, cycles = synthetic_run({})
    for item in trace:
        item["run"] = 0
    with pytest.raises(SimulationError):
        loop.cycle_log(trace, edges, time, start, cycles)


def test_read_trace(tmp_path):
    path = tmp_path / "trace.csv"
    header = "time_ps,early,miss,integrator_code,gain,dac_code,relock,run,inj_en,decide\n"
    path.write_text(header + "2015,1,0,15488,9,60,0,1,1,1\n")
    assert loop.read_trace(path) == [{"time_ps": 2015, "early": 1, "miss": 0, "integrator_code": 15488, "gain": 9,
                                      "dac_code": 60, "relock": 0, "run": 1, "inj_en": 1, "decide": 1}]
    for text in ("", header, header.replace("early", "late"), header + "2015,1,0,15488,9,60,0,1,1\n",
                 header + "2015,1,0,x,9,60,0,1,1,1\n"):
        path.write_text(text)
        with pytest.raises(SimulationError):
            loop.read_trace(path)
    with pytest.raises(SimulationError):
        loop.read_trace(tmp_path / "missing.csv")


# stimulus

def test_reference_edges_step_and_fine_steps():
    edges = loop.reference_edges(6, step_edge=3, step=25e-12)
    assert np.allclose(np.diff(edges), [4e-9, 4e-9, 4e-9 + 25e-12, 4e-9, 4e-9])
    corners = np.array(loop.fine_steps(edges[:2], window=1e-12, step=0.25e-12).split()[::2], dtype=float)
    assert corners.size == 18
    assert np.allclose(corners[:9], edges[0] + 0.25e-12 * np.arange(-4, 5))


# detector offset of the behavioural loop

def settled_error(tmp_path, offset):
    blocks = loop.Blocks(detector_offset=offset)
    log, _, _ = loop.settling_run(tmp_path / f"offset{offset * 1e12:+.0f}", 0.7, 1.0, 1.0, blocks, blocks.center, 6,
                                  loop.HOLD_CYCLES, None, 0.0, 60)
    return float(np.mean([row["error_ps"] for row in log[-10:]]))


def test_the_detector_offset_moves_where_the_behavioural_loop_settles(tmp_path):
    # a short run of the real logic from the lock code at an eighth of a code a decision; the loop must settle
    # where the detector flips, so the offset moves the error by itself and with its sign
    centred = settled_error(tmp_path, 0.0)
    leading = settled_error(tmp_path, -4e-12)
    assert abs(centred) < 1.5
    assert leading - centred == pytest.approx(-4.0, abs=1.0)


def test_the_detector_offset_enters_the_ring_model():
    # a ring 2 ps early at 5 GHz is a hundredth of a cycle ahead of the reference
    assert "v(free)>=20.01 ?" in loop.ring_model(loop.Blocks(detector_offset=-2e-12), 0.7, 20)
    assert "v(free)>=19.99 ?" in loop.ring_model(loop.Blocks(detector_offset=2e-12), 0.7, 20)
    assert "v(free)>=20 ?" in loop.ring_model(loop.Blocks(), 0.7, 20)
