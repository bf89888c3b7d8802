import csv
import re

import numpy as np
import pytest

from model import parameters
from model.parameters import ParameterError

FIGURES = {"wake_cycles": 10, "detector_offset_ps": -3.45, "detector_delay_ps": 29.94,
           "detector_aperture_ps": 0.000244, "select_margin_ps": 37.7}


def law(band, code):
    # a power of one half of the DAC current, each band 1.2 times slower than the one before
    return 4.0 / 1.2 ** band * ((100 + code) / 100) ** 0.5


def write_table(path, corner="tt", temperature=25, hot=0.1, cold=0.05, extra=(), skip=()):
    rows = []
    for band in range(8):
        for code in (0, 127):
            if (band, code) not in skip:
                rows.append([corner, band, code, temperature, f"{law(band, code):.7f}"])
    rows.append([corner, 2, 64, temperature, f"{law(2, 64):.7f}"])
    if hot is not None:
        rows.append([corner, 2, 64, temperature + 20, f"{law(2, 64 + 20 * hot):.7f}"])
    if cold is not None:
        rows.append([corner, 2, 64, temperature - 20, f"{law(2, 64 - 20 * cold):.7f}"])
    rows += list(extra)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "code", "temperature_c", "frequency_ghz", "duty_pct"])
        writer.writerows(row + ["50.0"] for row in rows)
    return path


def generate(tmp_path, table, corner="tt", **changes):
    figures = {**FIGURES, **changes}
    output = tmp_path / corner / "liemdll_parameters.svh"
    tuning, _ = parameters.generate(table, corner, output, 1.95, **figures)
    return tuning, output.read_text()


def value(text, name):
    hit = re.search(rf"localparam (?:real|int) {name} = ([-+0-9.eE]+);", text)
    assert hit, f"no {name}"
    return float(hit.group(1))


def values(text, name):
    hit = re.search(rf"localparam real {name} \[8\] = '\{{(.*?)\}};", text)
    assert hit, f"no {name}"
    return [float(item) for item in hit.group(1).split(",")]


def test_known_table_gives_known_parameters(tmp_path):
    tuning, text = generate(tmp_path, write_table(tmp_path / "tuning.csv"))
    assert value(text, "FilterTime") == pytest.approx(16000.0)
    assert value(text, "BypassTime") == pytest.approx(1950.0)
    assert value(text, "CornerTemperature") == 25.0
    assert values(text, "DriftHot") == pytest.approx([0.1] * 8, abs=2e-4)
    assert values(text, "DriftCold") == pytest.approx([0.05] * 8, abs=2e-4)
    assert value(text, "WakeCycles") == 10
    assert value(text, "DetectorOffset") == pytest.approx(-3.45)
    assert value(text, "SelectMargin") == pytest.approx(37.7)
    assert "PointCount [8] = '{2, 2, 3, 2, 2, 2, 2, 2}" in text
    # the power law between the table's points gives the law back between them
    for band, code in ((0, 40.0), (2, 30.5), (2, 100.25), (7, 126.0)):
        assert tuning.frequency(band, code) == pytest.approx(law(band, code), rel=1e-6)
    assert tuning.code_for(2, law(2, 80.0)) == pytest.approx(80.0, abs=1e-4)


def test_drift_keeps_its_sign_and_size(tmp_path):
    _, text = generate(tmp_path, write_table(tmp_path / "tuning.csv", hot=-0.2, cold=0.1))
    assert values(text, "DriftHot") == pytest.approx([-0.2] * 8, abs=2e-4)
    assert values(text, "DriftCold") == pytest.approx([0.1] * 8, abs=2e-4)
    # a table with one side only uses it on both
    _, text = generate(tmp_path, write_table(tmp_path / "inward.csv", hot=None, cold=0.3))
    assert values(text, "DriftHot") == pytest.approx([0.3] * 8, abs=2e-4)
    assert values(text, "DriftCold") == pytest.approx([0.3] * 8, abs=2e-4)


def test_each_band_takes_the_drift_of_the_nearest_measured_band(tmp_path):
    # band 2 warms by +0.1 codes a degree and band 6 cools by -0.3; band 4 lies between them
    moved = [["tt", 6, 64, 25, f"{law(6, 64):.7f}"], ["tt", 6, 64, 5, f"{law(6, 64 + 20 * 0.3):.7f}"]]
    _, text = generate(tmp_path, write_table(tmp_path / "tuning.csv", hot=0.1, cold=None, extra=moved))
    hot = values(text, "DriftHot")
    cold = values(text, "DriftCold")
    assert hot[:4] == pytest.approx([0.1] * 4, abs=2e-4) and hot[5:] == pytest.approx([-0.3] * 3, abs=2e-4)
    assert cold[:4] == pytest.approx([0.1] * 4, abs=2e-4) and cold[5:] == pytest.approx([-0.3] * 3, abs=2e-4)
    assert hot[4] == pytest.approx(0.1, abs=2e-4) and cold[4] == pytest.approx(-0.3, abs=2e-4)


def test_corner_spread_scales_the_filter(tmp_path):
    table = write_table(tmp_path / "tuning.csv", corner="ss", temperature=125)
    _, text = generate(tmp_path, table, corner="ss")
    assert value(text, "FilterTime") == pytest.approx(20e3 * 1.2 * 0.8e-12 * 1.15 * 1e12)
    assert value(text, "CornerTemperature") == 125.0


def test_dac_currents_set_the_units(tmp_path):
    table = write_table(tmp_path / "tuning.csv")
    units = parameters.dac_units(33e-6 * (1 + np.arange(128) / 100))
    assert units == pytest.approx(100 + np.arange(128))
    bent = 33e-6 * (1 + np.arange(128) / 100)
    bent[64:] += 0.33e-6
    tuning = parameters.Tuning(parameters.read_tuning(table, "tt"), 25.0, parameters.dac_units(bent))
    assert tuning.unit_at(64) - tuning.unit_at(63) > 1.9
    with pytest.raises(ParameterError):
        parameters.dac_units(np.ones(100))
    with pytest.raises(ParameterError):
        parameters.dac_units(np.linspace(2e-6, 1e-6, 128))


def test_figures_come_from_bench_logs(tmp_path):
    table = write_table(tmp_path / "tuning.csv")
    standby = tmp_path / "standby.log"
    standby.write_text("band = 0\nwake_cycles = 15\ncurrent_ua = 3.99\n")
    divider = tmp_path / "divider.log"
    divider.write_text("ratio_errors = 0\nretime_margin_ps = 29.9\n")
    mismatch = tmp_path / "mismatch_command.log"
    mismatch.write_text("clock_to_early_ps = 41.69\nmetastable_window_ps = 0.000244\n")
    detector = tmp_path / "mismatch.log"
    detector.write_text("fast end: flip at source skew -1.0000 ps, pin skew +2.0000 ps, offset -8.9561 ps, res\n"
                        "slow end: flip at source skew -1.0000 ps, pin skew +2.0000 ps, offset -5.8800 ps, res\n")
    output = tmp_path / "tt" / "liemdll_parameters.svh"
    parameters.generate(table, "tt", output, 3.84, standby_log=standby, divider_log=divider, mismatch_log=mismatch,
                        mismatch_bench_log=detector)
    text = output.read_text()
    assert value(text, "WakeCycles") == 15
    assert value(text, "SelectMargin") == pytest.approx(29.9)
    assert value(text, "DetectorDelay") == pytest.approx(41.69)
    assert value(text, "DetectorOffset") == pytest.approx(-8.9561)
    standby.write_text("current_ua = 3.99\n")
    with pytest.raises(ParameterError):
        parameters.generate(table, "tt", output, 3.84, standby_log=standby, divider_log=divider,
                            mismatch_log=mismatch, mismatch_bench_log=detector)


@pytest.mark.parametrize("case", ["missing", "columns", "text", "no_top", "falling", "no_drift", "twice",
                                  "other_corner", "drift_alone"])
def test_garbled_or_missing_table_fails(tmp_path, case):
    table = tmp_path / "tuning.csv"
    if case == "missing":
        table = tmp_path / "absent.csv"
    elif case == "columns":
        table.write_text("corner,band,code\ntt,0,0\n")
    elif case == "text":
        write_table(table, extra=[["tt", 3, 50, 25, "fast"]])
    elif case == "no_top":
        write_table(table, skip={(4, 127)})
    elif case == "falling":
        write_table(table, extra=[["tt", 5, 60, 25, f"{law(5, 127) * 1.01:.7f}"]])
    elif case == "no_drift":
        write_table(table, hot=None, cold=None)
    elif case == "twice":
        write_table(table, extra=[["tt", 1, 0, 25, f"{law(1, 0):.7f}"]])
    elif case == "other_corner":
        write_table(table, corner="ff", temperature=-40)
    elif case == "drift_alone":
        write_table(table, extra=[["tt", 6, 30, 45, f"{law(6, 30):.7f}"]])
    with pytest.raises(ParameterError):
        generate(tmp_path, table)


def test_missing_figure_or_bad_value_fails(tmp_path):
    table = write_table(tmp_path / "tuning.csv")
    with pytest.raises(ParameterError):
        generate(tmp_path, table, wake_cycles=None)
    with pytest.raises(ParameterError):
        generate(tmp_path, table, select_margin_ps=-5.0)
    with pytest.raises(ParameterError):
        parameters.corner_settings("xx")


def test_filter_parts_from_the_dac_netlist():
    resistance, capacitance = parameters.filter_parts(parameters.DAC_CIRCUIT.read_text())
    assert (resistance, capacitance) == (20e3, 0.8e-12)
    with pytest.raises(ParameterError):
        parameters.filter_parts("Rn ndrain vn 20e3\n")
