import pytest

from benches import logic
from benches.logic import LogicError
from model import lock

# failed cases of the present logic that the bench is known to find
KNOWN_MISSES = set()


def trace(name, running_from, settle_at, cycles=400):
    # asleep until running_from, 5 codes out until settle_at, then at code 60
    return [f"trace {name} {k} {60.0 if k >= settle_at else 65.0:.4f} {60.0 if k >= settle_at else 65.0:.4f} "
            f"{int(k >= running_from)}" for k in range(1, cycles + 1)]


def bench_text(failures=0, checks=9000, cases=(), heated=19, cooled=12):
    lines = [f"FAIL {name} at 100 ps: something" for name in cases]
    lines += trace("relock_heated", 11, heated + 1) + trace("relock_cooled", 11, cooled + 1)
    lines += [f"checks = {checks}", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_results_of_a_run():
    result = logic.loop_results(bench_text(2, cases=("handoff_phase_3", "handoff_phase_3", "loss_by_run")))
    assert result == {"failures": 2, "checks": 9000, "relock": (19, ""), "cases": ["handoff_phase_3", "loss_by_run"]}
    assert logic.loop_results(bench_text())["failures"] == 0
    assert logic.loop_results(bench_text(heated=12, cooled=19))["relock"] == (19, "")


def test_a_relock_that_never_settles_gives_no_count():
    cycles, reason = logic.loop_results(bench_text(heated=350))["relock"]
    assert cycles is None and "did not stay" in reason


@pytest.mark.parametrize("text", [
    bench_text(checks=100),
    bench_text(failures=3),
    "checks = 9000\n" + "\n".join(trace("relock_heated", 11, 20)) + "\n",
    "checks = 9000\nfailures = 0\n",
    "",
])
def test_a_short_garbled_or_silent_run_fails(text):
    with pytest.raises(LogicError):
        logic.loop_results(text)


def test_loop_bench_at_tt_fails_only_on_listed_misses(tmp_path):
    result = logic.run_loop("tt", tmp_path)
    assert set(result["cases"]) <= KNOWN_MISSES, result["cases"]
    assert result["failures"] == len(result["cases"])


def test_loop_bench_finds_misses_counted_above_the_tracking_gain(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    for source in lock.logic_sources():
        (copy / source.name).write_text(source.read_text())
    detect = copy / "liemdll_lock_detect.sv"
    text = detect.read_text()
    broken = text.replace("assign fine = gain >= TrackingGain;", "assign fine = 1'b1;")
    assert broken != text
    detect.write_text(broken)
    result = logic.run_loop("tt", tmp_path, [*sorted(copy.glob("*.sv")), lock.MODEL, logic.LOOP_BENCH])
    assert "miss_blanking" in result["cases"], result["cases"]


def test_loop_bench_judges_the_calibration_on_the_counted_ring(tmp_path):
    # With the modulator off while the fraction is counted, the ring runs at the rounded code, 0.527 % above
    # 3.0 GHz at ff, while the code found lies half a code lower; only a judge of the counted ring sees it.
    copy = tmp_path / "rtl"
    copy.mkdir()
    for source in lock.logic_sources():
        (copy / source.name).write_text(source.read_text())
    search = copy / "liemdll_band_search.sv"
    text = search.read_text()
    broken = text.replace("assign dither = active && step != Waiting && phase == Fraction;", "assign dither = 1'b0;")
    assert broken != text
    search.write_text(broken)
    result = logic.run_loop("ff", tmp_path, [*sorted(copy.glob("*.sv")), lock.MODEL, logic.LOOP_BENCH])
    assert result["cases"] == ["cold_start_n12"], result["cases"]
    log = (tmp_path / "ff" / "loop.log").read_text()
    assert "calibration ended at band 7 code 78.5000, 3.0158 GHz counted for 3.0000 GHz" in log
