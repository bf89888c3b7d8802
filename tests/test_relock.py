import pytest

from model import relock
from model.relock import RelockError


def rows(asleep=10, codes=(), final=60.0, cycles=400, dac_lag=0):
    """Asleep for the first cycles, then the given codes, then the final code; the DAC trails by dac_lag cycles."""
    values = [final + 4.0] * asleep + list(codes)
    values += [final] * (cycles - len(values))
    dacs = [values[max(0, k - dac_lag)] for k in range(cycles)]
    return [(code, dac, k >= asleep) for k, (code, dac) in enumerate(zip(values, dacs))]


def test_count_runs_to_the_last_cycle_outside():
    # the code comes within 2 codes at the third running cycle
    count, final = relock.relock_cycles(rows(asleep=10, codes=[65.0, 63.0, 61.5]))
    assert (count, final) == (12, 60.0)


def test_cycles_asleep_count_even_with_the_code_in_place():
    # the preset already sits at the final code while the ring is stopped, as the ff cooled case did
    trace = [(60.5, 60.5, k >= 11) for k in range(400)]
    assert relock.relock_cycles(trace)[0] == 11


def test_the_dac_code_that_the_ring_sees_counts():
    assert relock.relock_cycles(rows(asleep=10, codes=[65.0, 61.0], dac_lag=1))[0] == 12
    assert relock.relock_cycles(rows(asleep=10, codes=[65.0, 61.0]))[0] == 11


def test_the_limit_is_two_codes_either_side():
    assert relock.relock_cycles(rows(asleep=5, codes=[58.1, 61.9]))[0] == 5
    assert relock.relock_cycles(rows(asleep=5, codes=[57.9, 61.9]))[0] == 6
    assert relock.relock_cycles(rows(asleep=5, codes=[62.1, 58.1]))[0] == 6


def test_a_code_that_does_not_stay_gives_no_count():
    with pytest.raises(RelockError, match="did not stay"):
        relock.relock_cycles(rows(asleep=10, codes=[60.0] * 290 + [63.0]))
    with pytest.raises(RelockError, match="did not stay"):
        relock.relock_cycles([(60.0, 60.0, False)] * 400)
    with pytest.raises(RelockError, match="too short"):
        relock.relock_cycles(rows(cycles=150))


def trace_text(name, trace):
    return "\n".join(f"trace {name} {k + 1} {code:.4f} {dac:.4f} {int(running)}"
                     for k, (code, dac, running) in enumerate(trace))


def test_traces_are_read_per_case():
    text = "noise\n" + trace_text("relock_heated", rows(asleep=3)) + "\nother\n" + trace_text("relock_cooled",
                                                                                             rows(asleep=7))
    traces = relock.read_traces(text)
    assert list(traces) == ["relock_heated", "relock_cooled"]
    assert relock.relock_cycles(traces["relock_cooled"])[0] == 7
    assert traces["relock_heated"][2] == (64.0, 64.0, False)


@pytest.mark.parametrize("text", [
    "",
    "trace relock_heated 1 60.0 60.0\n",
    "trace relock_heated 1 60.0 sixty 1\n",
    "trace relock_heated 1 60.0 nan 1\n",
    "trace relock_heated 1 60.0 60.0 2\n",
    "trace relock_heated 1 60.0 60.0 1\ntrace relock_heated 3 60.0 60.0 1\n",
    "trace relock_heated 2 60.0 60.0 1\n",
])
def test_garbled_or_missing_traces_fail(text):
    with pytest.raises(RelockError):
        relock.read_traces(text)


def test_worst_case_in_both_orders():
    assert relock.worst({"highest_heated": 13, "lowest_cooled": 21}) == ("lowest_cooled", 21)
    assert relock.worst({"lowest_cooled": 21, "highest_heated": 13}) == ("lowest_cooled", 21)
    with pytest.raises(RelockError):
        relock.worst({})
