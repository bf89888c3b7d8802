import re
from math import floor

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


def test_step_statistics_sum_the_cpu_time(monkeypatch, tmp_path):
    corner = type("Corner", (), {"vdd": 0.7, "header": "h.sp", "netlist": tmp_path / "n.sp", "temp": 25.0})()
    corner.netlist.write_text(".subckt bias vdd vss\nNa a b c d nmos_lvt nfin=6\n.ends bias\n"
                              ".subckt idac vdd vss\nNb a b c d nmos_lvt nfin=16\n.ends idac\n")
    steps = [alternating(0.1), alternating(0.2)]
    runs = iter([("log", 10.5), ("log", 11.25)])
    tables = iter([table_from_steps(step) for step in steps])
    monkeypatch.setattr(dac.spice, "run_counted", lambda text, name, folder: next(runs))
    monkeypatch.setattr(dac, "read_table", lambda path: {"current": next(tables)})
    found = dac.step_statistics(corner, [0, 1], tmp_path)
    assert found["cpu_seconds"] == pytest.approx(21.75)
    assert found["sigma_lsb"] == pytest.approx(dac.statistics([table_from_steps(step) for step in steps])["sigma_lsb"])

    def failed(text, name, folder):
        raise dac.spice.SimulationError("ngspice exit code 1")

    monkeypatch.setattr(dac.spice, "run_counted", failed)
    with pytest.raises(dac.spice.SimulationError):
        dac.step_statistics(corner, [0, 1], tmp_path)


def test_nbias_gates_found_by_gate_node():
    netlist = (".subckt bias vdd vss sleep nbias\nNa nbias nbias x vss nmos_lvt nfin=6\nNb x sleepb vss vss nmos_lvt nfin=6\n.ends bias\n"
               ".subckt idac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp\n"
               "Nc sum nbias y vss nmos_lvt nfin=16\nNd y t0 vss vss nmos_lvt nfin=16\n.ends idac\n")
    assert dac.nbias_gates(netlist) == ["n.xbias.na", "n.xidac.nc"]
    with pytest.raises(MeasurementError):
        dac.nbias_gates(netlist.replace("idac", "other"))
