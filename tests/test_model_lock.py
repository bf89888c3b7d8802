import pytest

from model import lock
from model.lock import BenchError

HEADER = ",".join(lock.COLUMNS)


def cycle_text(count=40, error=-1.0, margin=36.0, miss_at=(), timed_at=(), gain=lock.TRACKING_GAIN, code=100.2,
               checks=0, code_at=None):
    lines = ["some start-up line", HEADER]
    for cycle in range(1, count + 1):
        timed = cycle in timed_at
        this_code = code_at.get(cycle, code) if code_at else code
        lines.append(f"{cycle},{error + (30.0 if cycle < 5 else 0.0):.4f},{-3.0 if timed else margin:.4f},"
                     f"{int(timed)},{int(cycle in miss_at)},{gain if cycle > 8 else 3},{this_code:.6f},100,5.0")
    lines.append(f"check_failures = {checks}")
    return "\n".join(lines) + "\n"


def judge(text, lock_code=100.0):
    rows, checks = lock.read_cycles(text)
    return lock.verdict(rows, lock_code, checks)


def test_settled_run_locks_and_reports_its_figures():
    locked, checks, figures = judge(cycle_text())
    assert locked and all(checks.values())
    assert figures["tracking_cycle"] == 9
    assert figures["settle_cycle"] == 5
    assert figures["code_offset"] == pytest.approx(0.2)
    assert figures["worst_error_ps"] == pytest.approx(-1.0)


@pytest.mark.parametrize("change, failed", [
    ({"miss_at": (35,)}, "no_miss"),
    ({"timed_at": (30,)}, "reference_timed"),
    ({"error": -5.5}, "error"),
    ({"error": 5.5}, "error"),
    ({"gain": lock.TRACKING_GAIN - 1}, "tracking_gain"),
    ({"code": 100.6}, "code"),
    ({"code": 99.4}, "code"),
    ({"checks": 1}, "model_checks"),
])
def test_each_lock_condition_can_fail(change, failed):
    locked, checks, _ = judge(cycle_text(**change))
    assert not locked
    assert not checks[failed]
    assert sum(not passed for passed in checks.values()) == 1


def test_a_fault_before_the_window_does_not_count():
    locked, _, _ = judge(cycle_text(miss_at=(20,), timed_at=(21,), code_at={22: 103.0}))
    assert locked


def test_settle_cycle_known_answers():
    assert lock.settle_cycle([9.0, 6.0, 4.0, -7.0, 1.0, 0.5]) == 5
    assert lock.settle_cycle([1.0, 2.0]) == 1
    assert lock.settle_cycle([1.0, -6.0]) is None


@pytest.mark.parametrize("text", [
    "no header\n1,2,3\ncheck_failures = 0\n",
    HEADER + "\n1,2.0,3.0\ncheck_failures = 0\n",
    HEADER + "\n1,2.0,3.0,0,0,9,fast,100,5.0\ncheck_failures = 0\n",
    HEADER + "\n1,nan,3.0,0,0,9,100.0,100,5.0\ncheck_failures = 0\n",
    HEADER + "\n1,2.0,3.0,0,0,9,100.0,100,5.0\n",
    HEADER + "\ncheck_failures = 0\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        lock.read_cycles(text)


def test_short_run_cannot_be_judged():
    rows, checks = lock.read_cycles(cycle_text(count=10))
    with pytest.raises(Exception):
        lock.verdict(rows, 100.0, checks)


def test_model_locks_at_tt(tmp_path):
    result = lock.run_lock("tt", tmp_path)
    assert result["locked"], result["checks"]


# A listed miss: with the ring's gain halved about the lock code, the model at the tracking step of 2^-8 code
# still locks at tt, since the lock verdict sees where the loop settles and not how fast it gets there. The
# loop bench's model_error_pct is the check that a gain error must fail.
HALVED_GAIN_MISS = pytest.mark.xfail(reason="the lock verdict does not see a halved ring gain about the lock code",
                                     strict=False)


@pytest.mark.parametrize("scale", [2.0, pytest.param(0.5, marks=HALVED_GAIN_MISS)])
def test_model_with_the_ring_gain_wrong_by_two_does_not_lock(tmp_path, scale):
    result = lock.run_lock("tt", tmp_path, gain_scale=scale)
    assert not result["locked"]


def test_tuning_table_beside_a_copied_include(tmp_path):
    assert lock.tuning_table(tmp_path, "ss") == lock.CASES / "tuning_ss.csv"
    (tmp_path / "tuning.csv").write_text("corner,band,code,temperature_c,frequency_ghz\n")
    assert lock.tuning_table(tmp_path, "ss") == tmp_path / "tuning.csv"
