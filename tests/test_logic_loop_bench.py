import pytest

from benches import logic
from benches.logic import LogicError
from model import lock

# failed cases of the present logic that the bench is known to find
KNOWN_MISSES = set()


def bench_text(failures=0, checks=9000, relock=19, cases=()):
    lines = [f"FAIL {name} at 100 ps: something" for name in cases]
    lines += [f"relock_cycles_worst = {relock}", f"checks = {checks}", f"failures = {failures}"]
    return "\n".join(lines) + "\n"


def test_results_of_a_run():
    result = logic.loop_results(bench_text(2, cases=("handoff_phase_3", "handoff_phase_3", "loss_by_run")))
    assert result == {"failures": 2, "checks": 9000, "relock": 19, "cases": ["handoff_phase_3", "loss_by_run"]}
    assert logic.loop_results(bench_text())["failures"] == 0


@pytest.mark.parametrize("text", [
    bench_text(checks=100),
    bench_text(failures=3),
    "checks = 9000\nrelock_cycles_worst = 3\n",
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
