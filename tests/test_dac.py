import re
from math import floor
from pathlib import Path

import numpy as np
import pytest

from benches import dac
from sim.dac_table import read_block
from sim.measure import MeasurementError


def table_from_steps(steps, first=40e-6, lsb=0.8e-6):
    return first + lsb * np.concatenate([[0.0], np.cumsum(steps)])


def alternating(amplitude):
    # errors of +a and -a on 126 of the 127 steps, so that the mean step stays one LSB
    pattern = np.array([1.0, -1.0] * 63 + [0.0])
    return 1.0 + amplitude * pattern


def test_known_sigma():
    found = dac.statistics([table_from_steps(alternating(0.2)), table_from_steps(alternating(0.2))])
    # 252 errors of 0.2 and 2 of zero, over 253
    assert found["sigma_lsb"] == pytest.approx(0.2 * np.sqrt(252 / 253), rel=1e-9)
    assert found["worst_lsb"] == pytest.approx(0.8)
    assert found["mean_error_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_sigma_follows_the_table_not_its_scale():
    small = dac.statistics([table_from_steps(alternating(0.1), lsb=0.3e-6)] * 2)
    large = dac.statistics([table_from_steps(alternating(0.1), lsb=3e-6)] * 2)
    assert small["sigma_lsb"] == pytest.approx(large["sigma_lsb"])
    assert small["sigma_lsb"] == pytest.approx(0.1 * np.sqrt(252 / 253))


def test_negative_step_is_worst_in_either_order():
    steps = np.ones(127)
    steps[63], steps[64] = -0.5, 2.5
    backward = table_from_steps(steps)
    shallow = table_from_steps(alternating(0.3))
    for tables in ([backward, shallow], [shallow, backward]):
        found = dac.statistics(tables)
        assert found["worst_lsb"] == pytest.approx(-0.5)
    error, worst = dac.step_errors(backward)
    assert error[63] == pytest.approx(-1.5) and error[64] == pytest.approx(1.5)
    assert worst == pytest.approx(-0.5)


def test_non_monotonic_table_gives_negative_worst():
    currents = table_from_steps(np.ones(127))
    currents[16:32] = currents[16:32][::-1]
    _, worst = dac.step_errors(currents)
    assert worst < 0


def test_bad_tables_fail():
    with pytest.raises(MeasurementError):
        dac.step_errors(np.linspace(1e-6, 2e-6, 127))
    with pytest.raises(MeasurementError):
        dac.step_errors(np.full(128, 1e-6))
    falling = np.linspace(2e-6, 1e-6, 128)
    with pytest.raises(MeasurementError):
        dac.step_errors(falling)
    broken = table_from_steps(np.ones(127))
    broken[5] = np.nan
    with pytest.raises(MeasurementError):
        dac.step_errors(broken)
    with pytest.raises(MeasurementError):
        dac.statistics([table_from_steps(np.ones(127))])


def evaluate(expression, lower):
    text = expression.replace("v(lower)", repr(float(lower))).replace("{vdd}", "1.0")
    return eval(text, {"floor": floor})


def test_lower_bits_ramp_in_order():
    sources = {}
    for line in dac.code_sources().splitlines():
        hit = re.match(r"Bcode(\d) code\1 0 V=(.*)$", line)
        if hit:
            sources[int(hit.group(1))] = hit.group(2)
    assert sorted(sources) == [0, 1, 2, 3]
    for lower in range(16):
        assert [round(evaluate(sources[bit], lower), 9) for bit in range(4)] == [(lower >> bit) & 1 for bit in range(4)]
    # halfway from 7 to 8 the three lower bits fall and bit 3 rises
    assert [evaluate(sources[bit], 7.5) for bit in range(4)] == pytest.approx([0.5] * 4)
    assert evaluate(sources[0], 4.25) == pytest.approx(0.25)
    assert evaluate(sources[2], 4.25) == pytest.approx(1.0)


def test_deck_holds_the_upper_bits_of_each_block():
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.sp", "netlist": "n.sp", "temp": 25.0})()
    text = dac.deck(corner, {"n.xidac.nbit0_1": 0.01})
    upper = re.findall(r"alter @vcode6\[dc\]=(\S+)\nalter @vcode5\[dc\]=(\S+)\nalter @vcode4\[dc\]=(\S+)", text)
    assert [tuple(round(float(v) / 0.7) for v in levels) for levels in upper] == \
        [((block >> 2) & 1, (block >> 1) & 1, block & 1) for block in range(8)]
    assert "alter @n.xidac.nbit0_1[delvtrand]=1.000000e-02" in text
    assert text.index("delvtrand") < text.index("dc Vlower")


def test_deck_sweeps_the_lowest_blocks_finer_and_every_block_when_cold():
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.sp", "netlist": "n.sp", "temp": 25.0})()
    steps = re.findall(r"^dc Vlower 0 15 (\S+)$", dac.deck(corner), re.MULTILINE)
    assert [float(step) for step in steps] == [0.125] * 3 + [0.25] * 5
    corner.temp = 125.0
    assert re.findall(r"^dc Vlower 0 15 (\S+)$", dac.deck(corner), re.MULTILINE) == steps
    corner.temp = -40.0
    steps = re.findall(r"^dc Vlower 0 15 (\S+)$", dac.deck(corner), re.MULTILINE)
    assert [float(step) for step in steps] == [0.125] * 8


def test_read_block_takes_whole_codes_of_a_fine_sweep(tmp_path):
    lower = np.arange(0, 15.0001, 0.125)
    rows = [[x, 0.33 + x * 1e-3, 0.3, 0.44, -(40e-6 + 0.5e-6 * x), -1e-4] for x in lower]
    path = tmp_path / "fine.block0"
    path.write_text("v-sweep v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    block = read_block(path)
    assert block["current"] == pytest.approx(40e-6 + 0.5e-6 * np.arange(16))
    assert block["vn"] == pytest.approx(0.33 + np.arange(16) * 1e-3)


def netlist_corner(tmp_path):
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.sp", "netlist": tmp_path / "n.sp", "temp": 25.0})()
    corner.netlist.write_text(".subckt bias vdd vss\nNa a b c d nmos_lvt nfin=6\n.ends bias\n"
                              ".subckt idac vdd vss\nNb a b c d nmos_lvt nfin=16\n.ends idac\n")
    return corner


def held_rows(codes, current, stop=None):
    """wrdata rows of a held run of the given codes, each hold settled at its value, the run going on to stop
    if given."""
    rows = []
    for k, code in enumerate(codes):
        start = k * dac.HOLD
        for time in (start + 1e-12, start + 0.5 * dac.HOLD, start + dac.HOLD - 1.5 * dac.SETTLE, (k + 1) * dac.HOLD):
            if time > 0:
                rows.append([time, 0.3 + code * 1e-4, 0.4 - code * 1e-4, 0.45, -current(code), -(current(code) + 50e-6)])
    if stop is not None:
        rows.append([stop, 0.3, 0.4, 0.45, -1e-6, -1e-6])
    return rows


def write_held(path, rows):
    path.write_text("time v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)\n"
                    + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


class HeldRuns:
    """Stands in for ngspice: each run from a code writes the holds planned for it, and a run planned to stop
    writes its log with the time-step failure and raises."""

    def __init__(self, folder, plan, current, seconds=5.0, failure="Timestep too small; time = 4.1e-06"):
        self.folder, self.plan, self.current, self.seconds, self.failure = folder, plan, current, seconds, failure
        self.firsts = []

    def __call__(self, text, name, folder):
        first = int(re.search(r"_from(\d+)$", name).group(1)) if "_from" in name else 0
        self.firsts.append(first)
        last = self.plan.get(first, dac.CODES - 1)
        data = re.search(r"^wrdata (\S+)", text, re.MULTILINE).group(1)
        stopped = last < dac.CODES - 1
        stop = (last - first + 1) * dac.HOLD + 0.5 * dac.EDGE if stopped else None
        write_held(Path(folder) / data, held_rows(dac.ORDER[first:last + 1], self.current, stop))
        if stopped:
            (Path(folder) / f"{name}.log").write_text(f"doAnalyses: TRAN:  {self.failure}\n")
            error = dac.spice.SimulationError(f"{name}: ngspice exit code 1")
            error.cpu_seconds = self.seconds
            raise error
        return "log", self.seconds


def linear(code):
    return 40e-6 + 0.8e-6 * code


def test_held_table_takes_every_code_across_a_stop(monkeypatch, tmp_path):
    runs = HeldRuns(tmp_path, {0: 40}, linear, seconds=4.0)
    monkeypatch.setattr(dac.spice, "run_counted", runs)
    table, drift, seconds, count = dac.held_table(netlist_corner(tmp_path), tmp_path, None, "dac_seed3")
    assert runs.firsts == [0, 41]
    assert (count, seconds) == (2, pytest.approx(8.0))
    assert np.array_equal(table["code"], np.arange(128))
    assert table["current"] == pytest.approx(linear(np.arange(128)))
    assert table["supply"] == pytest.approx(linear(np.arange(128)) + 50e-6)
    assert table["vn"][100] == pytest.approx(0.31) and table["vp"][100] == pytest.approx(0.39)
    assert drift["current_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_held_table_fails_on_a_stop_before_any_hold_other_failures_and_too_many_stops(monkeypatch, tmp_path):
    corner = netlist_corner(tmp_path)
    monkeypatch.setattr(dac.spice, "run_counted", HeldRuns(tmp_path, {0: 40, 41: 40}, linear))
    with pytest.raises(MeasurementError):
        dac.held_table(corner, tmp_path, None, "dac")
    monkeypatch.setattr(dac.spice, "run_counted", HeldRuns(tmp_path, {0: 40}, linear, failure="singular matrix"))
    with pytest.raises(dac.spice.SimulationError):
        dac.held_table(corner, tmp_path, None, "dac")
    class Short(HeldRuns):
        def __call__(self, text, name, folder):
            # a run that ends without a failure but holds codes 0 to 99 alone
            data = re.search(r"^wrdata (\S+)", text, re.MULTILINE).group(1)
            write_held(Path(folder) / data, held_rows(dac.ORDER[:100], self.current))
            return "log", self.seconds

    monkeypatch.setattr(dac.spice, "run_counted", Short(tmp_path, {}, linear))
    with pytest.raises(MeasurementError, match="ran to its end"):
        dac.held_table(corner, tmp_path, None, "dac")
    short = {first: first + 4 for first in range(0, 128, 5)}
    monkeypatch.setattr(dac.spice, "run_counted", HeldRuns(tmp_path, short, linear))
    with pytest.raises(MeasurementError):
        dac.held_table(corner, tmp_path, None, "dac")


def test_held_table_fails_when_a_hold_has_not_settled(monkeypatch, tmp_path):
    class Drifting(HeldRuns):
        def __call__(self, text, name, folder):
            result = super().__call__(text, name, folder)
            path = Path(folder) / re.search(r"^wrdata (\S+)", text, re.MULTILINE).group(1)
            rows = [row.split() for row in path.read_text().splitlines()]
            # the sample of code 70 lies 0.05 LSB above the rest of its hold
            end = (dac.ORDER.index(70) + 1) * dac.HOLD
            for row in rows[1:]:
                if abs(float(row[0]) - end) < 1e-15:
                    row[4] = f"{-(linear(70) + 0.05 * 0.8e-6):.9e}"
            path.write_text("\n".join(" ".join(row) for row in rows) + "\n")
            return result

    monkeypatch.setattr(dac.spice, "run_counted", Drifting(tmp_path, {}, linear))
    with pytest.raises(MeasurementError, match="code 70"):
        dac.held_table(netlist_corner(tmp_path), tmp_path, None, "dac")


def test_step_statistics_sum_the_cpu_time(monkeypatch, tmp_path):
    corner = netlist_corner(tmp_path)
    steps = {0: alternating(0.1), 1: alternating(0.2)}
    seconds = iter([10.5, 11.25])

    class Seeded(HeldRuns):
        def __call__(self, text, name, folder):
            self.current = lambda code: table_from_steps(steps[int(name[8])])[code]
            self.seconds = next(seconds)
            return super().__call__(text, name, folder)

    monkeypatch.setattr(dac.spice, "run_counted", Seeded(tmp_path, {}, None))
    found = dac.step_statistics(corner, [0, 1], tmp_path)
    assert found["cpu_seconds"] == pytest.approx(21.75)
    assert found["runs"] == 2
    assert found["sigma_lsb"] == pytest.approx(dac.statistics([table_from_steps(step) for step in steps.values()])["sigma_lsb"])
    assert found["worst_lsb"] == pytest.approx(0.8)

    def failed(text, name, folder):
        raise dac.spice.SimulationError("ngspice exit code 1")

    monkeypatch.setattr(dac.spice, "run_counted", failed)
    with pytest.raises(dac.spice.SimulationError):
        dac.step_statistics(corner, [0, 1], tmp_path)


def pwl_points(text, bit):
    body = re.search(rf"^Vcode{bit} code{bit} 0 PWL\((.*?)\)$", text, re.MULTILINE | re.DOTALL).group(1)
    values = [float(value) for value in re.sub(r"\n\+", " ", body).split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_held_deck_holds_each_code_and_moves_its_bits_together(tmp_path):
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.sp", "netlist": "n.sp", "temp": 25.0})()
    for first in (0, 41):
        text = dac.held_deck(corner, {"n.xidac.nbit0_1": 0.01}, "held.txt", list(range(first, 128)))
        sources = {bit: pwl_points(text, bit) for bit in range(7)}
        for k, code in enumerate(range(first, 128)):
            for when in ((k + 1) * dac.HOLD, k * dac.HOLD + dac.EDGE + 1e-12):
                levels = [np.interp(when, *sources[bit]) / 0.7 for bit in range(7)]
                assert levels == pytest.approx([(code >> bit) & 1 for bit in range(7)], abs=1e-9)
        # from 47 to 48 five bits move over the same edge, halfway at its middle
        k = 48 - first
        middle = k * dac.HOLD + dac.EDGE / 2
        assert [np.interp(middle, *sources[bit]) / 0.7 for bit in range(5)] == pytest.approx([0.5] * 5)
        assert np.interp(middle, *sources[5]) == pytest.approx(0.7)
        stop = re.search(r"^tran \S+ (\S+) 0 (\S+)$", text, re.MULTILINE)
        assert float(stop.group(1)) == pytest.approx((128 - first) * dac.HOLD)
        assert float(stop.group(2)) == pytest.approx(dac.MAX_STEP)
        assert text.index("alter @n.xidac.nbit0_1[delvtrand]=1.000000e-02") < text.index("tran ")
        assert "wrdata held.txt v(vn) v(vp) v(nbias) @n.xidac.npdiode[ids] i(vdd)" in text


def test_nbias_gates_found_by_gate_node():
    netlist = (".subckt bias vdd vss sleep nbias\nNa nbias nbias x vss nmos_lvt nfin=6\nNb x sleepb vss vss nmos_lvt nfin=6\n.ends bias\n"
               ".subckt idac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp\n"
               "Nc sum nbias y vss nmos_lvt nfin=16\nNd y t0 vss vss nmos_lvt nfin=16\n.ends idac\n")
    assert dac.nbias_gates(netlist) == ["n.xbias.na", "n.xidac.nc"]
    with pytest.raises(MeasurementError):
        dac.nbias_gates(netlist.replace("idac", "other"))
