import math
import re

import numpy as np
import pytest

from benches import model as bench
from benches import model_blocks as blocks
from model import parameters
from model.parameters import ParameterError
from sim.measure import MeasurementError
from sim.spice import Corner, SimulationError
from tests.test_model_parameters import FIGURES, law

PERIOD = blocks.REFERENCE_PERIOD_S
WAKE = blocks.wake_time()
FINAL = {"vn": 0.32, "vp": 0.36}
BANDS = {"vn": 1e-4, "vp": 1e-4}
INCLUDE_FIGURES = {**FIGURES, "bypass_ps": 1427.0}


def corner(tmp_path, name="tt"):
    return Corner(name, tmp_path / "header.spice", tmp_path / "cells.spice", 0.7, 25.0, tmp_path)


def wake_waves(late, final=FINAL, away=2e-3, cycles=blocks.WAKE_CYCLES):
    # each node sits away from its final value for a whole number of cycles after the wake, then on it
    t = np.linspace(0, WAKE + (cycles + 0.5) * PERIOD, 20001)
    waves = {"time": t}
    for node, count in late.items():
        waves[f"v({node})"] = np.where(t < WAKE + count * PERIOD, final[node] + away, final[node])
    return waves


@pytest.mark.parametrize("late", [{"vn": 3, "vp": 5}, {"vn": 5, "vp": 3}])
def test_wake_counts_of_known_settling_either_way(late):
    counts = blocks.wake_counts(wake_waves(late), WAKE, FINAL, BANDS)
    # the cycle that holds the step's edge counts as unsettled: its mean lies away by more than the band
    assert counts == late


def test_a_node_below_its_final_value_counts_too():
    counts = blocks.wake_counts(wake_waves({"vn": 4, "vp": 2}, away=-2e-3), WAKE, FINAL, BANDS)
    assert counts == {"vn": 4, "vp": 2}


def test_wake_counts_refuse_a_missing_node_an_unsettled_one_and_a_gap():
    waves = wake_waves({"vn": 3, "vp": 5})
    del waves["v(vp)"]
    with pytest.raises(MeasurementError):
        blocks.wake_counts(waves, WAKE, FINAL, BANDS)
    with pytest.raises(MeasurementError):
        blocks.wake_counts(wake_waves({"vn": 3, "vp": blocks.WAKE_CYCLES}), WAKE, FINAL, BANDS)
    waves = wake_waves({"vn": 3, "vp": 5})
    waves["v(vn)"][5000] = np.nan
    with pytest.raises(MeasurementError):
        blocks.wake_counts(waves, WAKE, FINAL, BANDS)
    short = {name: values[:10000] for name, values in wake_waves({"vn": 3, "vp": 5}).items()}
    with pytest.raises(MeasurementError):
        blocks.wake_counts(short, WAKE, FINAL, BANDS)


def test_code_bands_are_a_quarter_of_each_step():
    at_code = {"vn": 0.3200, "vp": 0.3600, "nbias": 0.25}
    next_code = {"vn": 0.3204, "vp": 0.3592, "nbias": 0.25}
    assert blocks.code_bands(at_code, next_code) == pytest.approx({"vn": 1e-4, "vp": 2e-4})
    # vn must rise and vp fall with the code
    with pytest.raises(MeasurementError):
        blocks.code_bands(next_code, at_code)
    with pytest.raises(MeasurementError):
        blocks.code_bands(at_code, {**next_code, "vp": 0.3608})


POINT_LOG = """
point at_code
v(vn) = 3.211000e-01
v(vp) = 3.579000e-01
v(nbias) = 2.500000e-01
point next_code
v(vn) = 3.215000e-01
v(vp) = 3.571000e-01
v(nbias) = 2.500000e-01
"""


def test_read_points_of_a_known_log():
    points = blocks.read_points(POINT_LOG)
    assert points["at_code"] == {"vn": 0.3211, "vp": 0.3579, "nbias": 0.25}
    assert points["next_code"]["vp"] == pytest.approx(0.3571)


@pytest.mark.parametrize("text", ["", POINT_LOG.split("point next_code")[0],
                                  POINT_LOG.replace("v(vp) = 3.571000e-01", "v(vp) = nan"),
                                  POINT_LOG.replace("v(nbias) = 2.500000e-01\npoint next", "point next")])
def test_read_points_refuses_a_missing_or_garbled_log(text):
    with pytest.raises(SimulationError):
        blocks.read_points(text)


def test_point_deck_steps_the_code_by_one(tmp_path):
    text = blocks.point_deck(corner(tmp_path), 15)
    levels = {int(bit): float(value) for bit, value in re.findall(r"^Vlogic_code(\d) \S+ 0 (\S+)$", text, re.M)}
    assert sum(1 << bit for bit, value in levels.items() if value > 0) == 15
    alters = {int(bit): float(value) for bit, value in re.findall(r"^alter vlogic_code(\d) dc = (\S+)$", text, re.M)}
    assert sum(1 << bit for bit, value in alters.items() if value > 0) == 16
    assert "Vrelock relock 0 0.7" in text and "Vsleep sleep 0 0" in text
    with pytest.raises(ValueError):
        blocks.point_deck(corner(tmp_path), 127)


def test_wake_deck_drops_sleep_and_raises_relock_through_the_source(tmp_path):
    text = blocks.wake_deck(corner(tmp_path), 57)
    sleep = re.search(r"^Vlogic_sleep logic_sleep 0 PWL\(([^)]*)\)$", text, re.M).group(1).split()
    relock = re.search(r"^Vlogic_relock logic_relock 0 PWL\(([^)]*)\)$", text, re.M).group(1).split()
    assert [float(value) for value in sleep] == pytest.approx([0, 0.7, WAKE, 0.7, WAKE + 20e-12, 0])
    assert [float(value) for value in relock] == pytest.approx([0, 0, WAKE, 0, WAKE + 20e-12, 0.7])
    assert f"Rlogic_sleep logic_sleep sleep {blocks.LOGIC_SOURCE_OHMS}" in text
    stop = float(re.search(r"^\.tran 1p (\S+)", text, re.M).group(1))
    assert stop > WAKE + blocks.WAKE_CYCLES * PERIOD
    assert "Xring" not in text and "Xrefbuf" not in text


@pytest.mark.parametrize("nodes", [{"vn": 2e-9, "vp": 1e-9}, {"vn": 1e-9, "vp": 2e-9}])
def test_bypass_takes_the_slower_node_in_either_order(nodes):
    assert blocks.bypass_time(nodes) == 2e-9


@pytest.mark.parametrize("nodes", [{"vn": 2e-9}, {"vn": 2e-9, "vp": float("nan")}, {"vn": 2e-9, "vp": -1e-9},
                                   {"vn": 2e-9, "vp": 1e-9, "nbias": 1e-9}])
def test_bypass_refuses_a_missing_or_garbled_node(nodes):
    with pytest.raises(MeasurementError):
        blocks.bypass_time(nodes)


def uneven_currents():
    # 1 uA a code with every sixteenth step 1.5 uA, as a segmented DAC with a heavy segment
    steps = np.where(np.arange(1, 128) % 16 == 0, 1.5e-6, 1e-6)
    return 100e-6 + np.concatenate([[0.0], np.cumsum(steps)])


def test_dac_law_gives_uneven_units():
    currents = blocks.checked_currents(uneven_currents())
    units = parameters.dac_units(currents)
    step = (currents[-1] - currents[0]) / 127
    assert units[0] == pytest.approx(100e-6 / step)
    assert units[16] - units[15] == pytest.approx(1.5 * (units[15] - units[14]))


@pytest.mark.parametrize("currents", [uneven_currents()[:100], uneven_currents()[::-1],
                                      np.where(np.arange(128) == 40, 0.0, uneven_currents()),
                                      np.where(np.arange(128) == 40, np.nan, uneven_currents())])
def test_dac_law_refuses_a_short_falling_or_garbled_sweep(currents):
    with pytest.raises((MeasurementError, ParameterError)):
        blocks.checked_currents(currents)


def values(text, name):
    block = re.search(rf"{re.escape(name)} = '\{{(.*?)\}};", text, re.S)
    assert block, f"no {name}"
    return [float(value) for value in re.findall(r"[-+0-9.eE]+", block.group(1).replace("'{", " "))]


def ring_runs(scale=1.0, temperature=25.0):
    # the bench's ring runs in Hz: band ends, one point in band 2 and its drift 20 C either way
    runs = {}
    for band in range(8):
        for code in (0, 64, 127) if band == 2 else (0, 127):
            runs[(band, code, temperature)] = scale * law(band, code) * 1e9
    runs[(2, 64, temperature + 20)] = scale * law(2, 66) * 1e9
    runs[(2, 64, temperature - 20)] = scale * law(2, 63) * 1e9
    return runs


def include(tmp_path, name, runs, currents=None):
    path = tmp_path / name / "liemdll_parameters.svh"
    tuning, _ = parameters.write_include(bench.table_rows(runs), "tt", path, INCLUDE_FIGURES, currents)
    return tuning, path.read_text()


def test_a_ring_twenty_percent_slower_moves_the_include(tmp_path):
    # the planted bias fault slows the ring at a code by about 20 %; the bench's table and include must follow
    tuning, text = include(tmp_path, "nominal", ring_runs())
    slow_tuning, slow_text = include(tmp_path, "slow", ring_runs(0.8))
    frequencies = values(text, "PointFrequency [8][TablePoints]")
    slow = values(slow_text, "PointFrequency [8][TablePoints]")
    assert slow == pytest.approx([0.8 * value for value in frequencies], abs=2e-6)
    assert values(slow_text, "PointUnits [8][TablePoints]") == values(text, "PointUnits [8][TablePoints]")
    # on the stub law f = f_0 sqrt(u / 100) the code for a frequency rises as 1 / 0.8^2 in DAC units
    assert slow_tuning.code_for(2, 3.0) == pytest.approx(100 * (3.0 / 0.8 * 1.2 ** 2 / 4.0) ** 2 - 100, abs=1e-3)
    assert tuning.code_for(2, 3.0) == pytest.approx(100 * (3.0 * 1.2 ** 2 / 4.0) ** 2 - 100, abs=1e-3)
    assert (bench.search_band(tuning, 4.0), bench.search_band(slow_tuning, 4.0)) == (1, 0)


def test_the_include_takes_the_measured_dac_law(tmp_path):
    currents = uneven_currents()
    tuning, text = include(tmp_path, "uneven", ring_runs(), currents)
    units = values(text, "DacUnits [128]")
    assert units == pytest.approx(list(parameters.dac_units(currents)), abs=1e-5)
    _, uniform = include(tmp_path, "uniform", ring_runs())
    assert values(uniform, "DacUnits [128]") == pytest.approx(list(100.0 + np.arange(128)), abs=1e-5)
    # the table's points keep their frequencies and the law between them follows the measured units
    assert tuning.frequency(2, 64) == pytest.approx(law(2, 64), rel=1e-9)
    assert tuning.frequency(2, 100) != pytest.approx(law(2, 100), rel=1e-4)


@pytest.mark.parametrize("change", [{"wake_cycles": 6.5}, {"bypass_ps": float("nan")}, {"bypass_ps": 0.0},
                                    {"select_margin_ps": None}, {"detector_aperture_ps": -1.0}])
def test_write_include_refuses_a_garbled_figure(tmp_path, change):
    with pytest.raises(ParameterError):
        parameters.write_include(bench.table_rows(ring_runs()), "tt", tmp_path / "x.svh",
                                 {**INCLUDE_FIGURES, **change})


def test_write_include_refuses_a_missing_figure(tmp_path):
    figures = dict(INCLUDE_FIGURES)
    del figures["wake_cycles"]
    with pytest.raises(ParameterError):
        parameters.write_include(bench.table_rows(ring_runs()), "tt", tmp_path / "x.svh", figures)
    assert not (tmp_path / "x.svh").exists()
