import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from sim.code_search import BASE_UNITS
from sim.dac_table import read_table
from sim.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "liemdll.limits.toml"
DAC_CIRCUIT = ROOT / "circuits" / "idac.sp"

BANDS = 8
CODES = 128
TOP_CODE = CODES - 1
COLUMNS = ("corner", "band", "code", "temperature_c", "frequency_ghz")
# the select margin and the detector figures are measured near 5 GHz
SELECT_FREQUENCY_GHZ = 5.0


class ParameterError(ValueError):
    pass


def corner_settings(name, limits=LIMITS):
    """Temperature, supply and passive spreads of a named corner of the limits file."""
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            params = corner.get("params", {})
            try:
                return {"temperature": float(corner["temp"]), "vdd": float(corner["vdd"]),
                        "res_factor": float(params["res_factor"]), "cap_factor": float(params["cap_factor"])}
            except KeyError as error:
                raise ParameterError(f"corner {name} lacks {error}") from error
    raise ParameterError(f"no corner {name} in {limits}")


def filter_parts(text):
    """Resistance and capacitance of the DAC filter on vn, before the corner's spread."""
    resistor = re.search(r"^Rn\s+\S+\s+vn\s+\{([0-9.eE+-]+)\*res_factor\}", text, re.MULTILINE)
    capacitor = re.search(r"^Cn\s+vn\s+\S+\s+\{([0-9.eE+-]+)\*cap_factor\}", text, re.MULTILINE)
    if not resistor or not capacitor:
        raise ParameterError("the DAC filter's Rn or Cn is not in the DAC netlist")
    return float(resistor.group(1)), float(capacitor.group(1))


def read_tuning(path, corner):
    """Rows of one corner of a tuning table as (band, code, temperature, frequency in GHz)."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing tuning table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(COLUMNS) <= set(reader.fieldnames):
            raise ParameterError(f"{path} lacks the columns {', '.join(COLUMNS)}")
        rows = []
        for line in reader:
            if line["corner"] != corner:
                continue
            try:
                row = (int(line["band"]), int(line["code"]), float(line["temperature_c"]),
                       float(line["frequency_ghz"]))
            except (TypeError, ValueError) as error:
                raise ParameterError(f"garbled row {line} in {path}") from error
            if not (0 <= row[0] < BANDS and 0 <= row[1] <= TOP_CODE and math.isfinite(row[2])
                    and math.isfinite(row[3]) and row[3] > 0):
                raise ParameterError(f"row out of range {line} in {path}")
            rows.append(row)
    if not rows:
        raise ParameterError(f"no row of corner {corner} in {path}")
    return rows


def dac_units(currents=None):
    """DAC current at every code in units of the mean step; the tuning bench's law without a table."""
    if currents is None:
        return BASE_UNITS + np.arange(CODES, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODES,) or not np.all(np.isfinite(currents)):
        raise ParameterError(f"need {CODES} finite DAC currents")
    step = (currents[-1] - currents[0]) / TOP_CODE
    if not step > 0 or not currents[0] > 0:
        raise ParameterError("the DAC current does not rise from code 0 to the top code")
    return currents / step


class Tuning:
    """Ring frequency against band and code at the corner temperature: a power of the DAC current between
    neighbouring table points, as the tuning bench interpolates, and code shifts for temperature."""

    def __init__(self, rows, temperature, units=None, need_drift=True):
        self.temperature = temperature
        self.units = dac_units() if units is None else np.asarray(units, dtype=float)
        self.points = {}
        moved = []
        for band, code, row_temperature, frequency in rows:
            if row_temperature == temperature:
                if (band, code) in self.points:
                    raise ParameterError(f"band {band} code {code} appears twice")
                self.points[(band, code)] = frequency
            else:
                moved.append((band, code, row_temperature, frequency))
        self.bands = []
        for band in range(BANDS):
            codes = sorted(code for b, code in self.points if b == band)
            if not codes or codes[0] != 0 or codes[-1] != TOP_CODE:
                raise ParameterError(f"band {band} lacks code 0 or code {TOP_CODE} at {temperature:g} C")
            frequencies = [self.points[(band, code)] for code in codes]
            if np.any(np.diff(frequencies) <= 0):
                raise ParameterError(f"band {band} does not rise with code")
            self.bands.append((codes, frequencies))
        if not moved and need_drift:
            raise ParameterError("no row at a moved temperature, so no drift")
        self.drifts = []
        for band, code, row_temperature, frequency in moved:
            if (band, code) not in self.points:
                raise ParameterError(f"drift row band {band} code {code} has no row at {temperature:g} C")
            shift = self.code_for(band, frequency) - code
            self.drifts.append((band, code, row_temperature, shift / (row_temperature - temperature)))

    def unit_at(self, code):
        """DAC units at a real code, straight on beyond the ends."""
        code = float(code)
        if code <= 0:
            return self.units[0] + code * (self.units[1] - self.units[0])
        if code >= TOP_CODE:
            return self.units[-1] + (code - TOP_CODE) * (self.units[-1] - self.units[-2])
        below = int(math.floor(code))
        return self.units[below] + (code - below) * (self.units[below + 1] - self.units[below])

    def frequency(self, band, code):
        codes, frequencies = self.bands[band]
        units = self.unit_at(code)
        segment = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
        low, high = self.unit_at(codes[segment]), self.unit_at(codes[segment + 1])
        power = math.log(frequencies[segment + 1] / frequencies[segment]) / math.log(high / low)
        return frequencies[segment] * (units / low) ** power

    def code_for(self, band, frequency):
        """Real code at which the band runs at frequency, extended 64 codes past each end."""
        low, high = -64.0, TOP_CODE + 64.0
        if not self.frequency(band, low) < frequency < self.frequency(band, high):
            raise ParameterError(f"{frequency} GHz lies far outside band {band}")
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def drift_per_degree(self, band, side):
        """Code shift per degree in a band above (side +1) or below (side -1) the corner temperature: the mean of
        the rows of the nearest band that has any, on this side if that band has rows on it."""
        measured = sorted({row[0] for row in self.drifts})
        nearest = min(abs(band - other) for other in measured)
        rows = [row for row in self.drifts if abs(row[0] - band) == nearest]
        chosen = [drift for _, _, row_temperature, drift in rows if (row_temperature - self.temperature) * side > 0]
        return float(np.mean(chosen or [drift for *_, drift in rows]))


def log_figures(path, names):
    """name = value figures printed in a bench log."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing bench log {path}")
    text = path.read_text()
    found = {}
    for name in names:
        hits = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if hits:
            found[name] = float(hits[-1])
    return found


def fast_end_offset(path):
    """Detector offset without mismatch at the 5.0 GHz end, from the mismatch bench's own log."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"missing mismatch log {path}")
    hits = re.findall(r"^fast end: flip at .*?offset ([-+0-9.eE]+) ps", path.read_text(), re.MULTILINE)
    if not hits:
        raise ParameterError(f"no fast-end offset in {path}")
    return float(hits[-1])


def figure(given, logged, name, source):
    if given is not None:
        return given
    if name in logged:
        return logged[name]
    raise ParameterError(f"{name} was neither given nor found in {source}")


def real_list(values):
    return "'{" + ", ".join(f"{value:.6f}" for value in values) + "}"


def include_text(corner, settings, tuning, figures, source):
    if "filter_ps" in figures:
        filter_ps = figures["filter_ps"]
    else:
        resistance, capacitance = figures["filter_parts"]
        filter_ps = resistance * settings["res_factor"] * capacitance * settings["cap_factor"] * 1e12
    points = max(len(codes) for codes, _ in tuning.bands)
    counts = [len(codes) for codes, _ in tuning.bands]
    units = [real_list([tuning.unit_at(code) for code in codes] + [0.0] * (points - len(codes)))
             for codes, _ in tuning.bands]
    frequencies = [real_list(list(frequencies) + [0.0] * (points - len(frequencies)))
                   for _, frequencies in tuning.bands]
    drift_lines = "\n".join(f"// band {band} code {code} at {temperature:g} C: {drift:+.5f} codes per degree"
                            for band, code, temperature, drift in tuning.drifts)
    band_lines = ",\n  ".join(units)
    frequency_lines = ",\n  ".join(frequencies)
    dac_lines = ",\n  ".join(", ".join(f"{value:.5f}" for value in tuning.units[k:k + 8])
                             for k in range(0, CODES, 8))
    return f"""// Generated by model/parameters.py for corner {corner}; do not edit.
// {source}

localparam real CornerTemperature = {settings['temperature']:.1f};

// DAC filter, R C of the DAC netlist with the corner's spread, and with the resistor bypassed (ps)
localparam real FilterTime = {filter_ps:.1f};
localparam real BypassTime = {figures['bypass_ps']:.1f};

// reference cycles from the fall of sleep until the ring can run
localparam int WakeCycles = {int(figures['wake_cycles'])};

// detector offset, ring edge less reference at the flip; aperture; clock to early (ps)
localparam real DetectorOffset = {figures['detector_offset_ps']:+.4f};
localparam real DetectorAperture = {figures['detector_aperture_ps']:.6f};
localparam real DetectorDelay = {figures['detector_delay_ps']:.2f};

// select before the ring's own edge at SelectFrequency (ps, GHz)
localparam real SelectMargin = {figures['select_margin_ps']:.2f};
localparam real SelectFrequency = {SELECT_FREQUENCY_GHZ:.1f};

// code shift per degree at a fixed code above and below the corner temperature in each band, from the nearest
// band with a row at a moved temperature
{drift_lines}
localparam real DriftHot [8] = {real_list([tuning.drift_per_degree(band, +1) for band in range(BANDS)])};
localparam real DriftCold [8] = {real_list([tuning.drift_per_degree(band, -1) for band in range(BANDS)])};

// tuning table at the corner temperature, points of each band in DAC units and GHz
localparam int TablePoints = {points};
localparam int PointCount [8] = '{{{", ".join(str(count) for count in counts)}}};
localparam real PointUnits [8][TablePoints] = '{{
  {band_lines}}};
localparam real PointFrequency [8][TablePoints] = '{{
  {frequency_lines}}};

// DAC current at each code in units of its mean step
localparam real DacUnits [128] = '{{
  {dac_lines}}};
"""


FIGURE_NAMES = ("bypass_ps", "wake_cycles", "detector_offset_ps", "detector_delay_ps", "detector_aperture_ps",
                "select_margin_ps")


def write_include(rows, corner, output, figures, dac_currents=None, source="", limits=LIMITS,
                  dac_circuit=DAC_CIRCUIT):
    """Write a corner's include from tuning rows (band, code, temperature, GHz) and the block figures, and return
    the model's tuning and the figures as written."""
    settings = corner_settings(corner, limits)
    tuning = Tuning(rows, settings["temperature"], dac_units(dac_currents))
    missing = [name for name in FIGURE_NAMES if name not in figures]
    if missing:
        raise ParameterError("no " + ", ".join(missing))
    figures = {name: figures[name] for name in FIGURE_NAMES}
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is {value!r}")
    for name in ("bypass_ps", "detector_delay_ps", "select_margin_ps"):
        if not figures[name] > 0:
            raise ParameterError(f"{name} must be positive, not {figures[name]}")
    if figures["detector_aperture_ps"] < 0 or figures["wake_cycles"] < 0:
        raise ParameterError("the aperture and the wake count cannot be negative")
    if figures["wake_cycles"] != int(figures["wake_cycles"]):
        raise ParameterError(f"a wake count of {figures['wake_cycles']} cycles")
    figures["filter_parts"] = filter_parts(Path(dac_circuit).read_text())
    text = include_text(corner, settings, tuning, figures, source)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return tuning, figures


def generate(table, corner, output, bypass_ns, wake_cycles=None, detector_offset_ps=None, detector_delay_ps=None,
             detector_aperture_ps=None, select_margin_ps=None, standby_log=None, mismatch_log=None,
             mismatch_bench_log=None, divider_log=None, dac_currents=None, source="", limits=LIMITS,
             dac_circuit=DAC_CIRCUIT):
    settings = corner_settings(corner, limits)
    units = dac_units(dac_currents)
    tuning = Tuning(read_tuning(table, corner), settings["temperature"], units)
    standby = log_figures(standby_log, ["wake_cycles"]) if standby_log else {}
    mismatch = log_figures(mismatch_log, ["clock_to_early_ps", "metastable_window_ps"]) if mismatch_log else {}
    divider = log_figures(divider_log, ["retime_margin_ps"]) if divider_log else {}
    if detector_offset_ps is None and mismatch_bench_log:
        detector_offset_ps = fast_end_offset(mismatch_bench_log)
    if detector_offset_ps is None:
        raise ParameterError("the detector offset was neither given nor found in a mismatch log")
    figures = {
        "filter_parts": filter_parts(Path(dac_circuit).read_text()),
        "bypass_ps": bypass_ns * 1e3,
        "wake_cycles": figure(wake_cycles, standby, "wake_cycles", standby_log),
        "detector_offset_ps": detector_offset_ps,
        "detector_delay_ps": figure(detector_delay_ps, mismatch, "clock_to_early_ps", mismatch_log),
        "detector_aperture_ps": figure(detector_aperture_ps, mismatch, "metastable_window_ps", mismatch_log),
        "select_margin_ps": figure(select_margin_ps, divider, "retime_margin_ps", divider_log),
    }
    for name in ("bypass_ps", "detector_delay_ps", "select_margin_ps"):
        if not (math.isfinite(figures[name]) and figures[name] > 0):
            raise ParameterError(f"{name} must be positive, not {figures[name]}")
    if figures["detector_aperture_ps"] < 0 or figures["wake_cycles"] < 0:
        raise ParameterError("the aperture and the wake count cannot be negative")
    text = include_text(corner, settings, tuning, figures, source)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return tuning, figures


def main():
    parser = argparse.ArgumentParser(description="SystemVerilog include of one corner's model parameters")
    parser.add_argument("table", help="tuning.csv of the tuning bench")
    parser.add_argument("output", help="the include to write")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bypass-ns", type=float, required=True, help="filter time constant with relock high")
    parser.add_argument("--wake-cycles", type=int)
    parser.add_argument("--detector-offset-ps", type=float)
    parser.add_argument("--detector-delay-ps", type=float)
    parser.add_argument("--detector-aperture-ps", type=float)
    parser.add_argument("--select-margin-ps", type=float)
    parser.add_argument("--standby-log", help="command.log of the standby bench")
    parser.add_argument("--mismatch-log", help="command.log of the mismatch bench")
    parser.add_argument("--mismatch-bench-log", help="mismatch.log that the mismatch bench writes")
    parser.add_argument("--divider-log", help="command.log of the divider bench")
    parser.add_argument("--dac-table", help="DAC bench table (the name before .blockK) for the DAC steps")
    parser.add_argument("--source", default="", help="a line naming the runs that made the figures")
    arguments = parser.parse_args()
    currents = None
    if arguments.dac_table:
        currents = read_table(arguments.dac_table)["current"]
    generate(arguments.table, arguments.corner, arguments.output, arguments.bypass_ns,
             wake_cycles=arguments.wake_cycles, detector_offset_ps=arguments.detector_offset_ps,
             detector_delay_ps=arguments.detector_delay_ps, detector_aperture_ps=arguments.detector_aperture_ps,
             select_margin_ps=arguments.select_margin_ps, standby_log=arguments.standby_log,
             mismatch_log=arguments.mismatch_log, mismatch_bench_log=arguments.mismatch_bench_log,
             divider_log=arguments.divider_log, dac_currents=currents, source=arguments.source)


if __name__ == "__main__":
    try:
        main()
    except (ParameterError, MeasurementError, OSError) as error:
        print(f"parameters: {error}", file=sys.stderr)
        sys.exit(1)
