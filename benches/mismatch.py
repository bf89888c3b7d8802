import importlib
import importlib.util
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import spice
from sim.detector import CLEAR_SKEW, FAST_TARGET, NOMINAL_SPAN, NOMINAL_STEPS, SIMULATORS, SLOW_TARGET, Bench
from sim.measure import MeasurementError

SIGMA_ONE_FIN = 0.025
SAMPLES = 20
PILOT_SAMPLES = 3

# search windows of the seeds in source skew, fb minus ref
SAMPLE_SPAN = 3.2e-12
SAMPLE_STEPS = 5

DAC_MODULE = "benches.dac"
DAC_FIGURES = ("sigma_lsb", "worst_lsb", "cpu_seconds")


def worst_by_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values))])


def static_phase_error(values, minimum_count=SAMPLES):
    """Size of the signed mean plus three sample sigmas of the signed offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum_count or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need at least {minimum_count} finite values")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def rms_deviation(values, reference):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("need a non-empty list of finite values")
    return float(np.sqrt(np.mean((values - reference) ** 2)))


def subckt_devices(netlist_text, cell):
    """Device names and fin counts of one subcircuit, in file order."""
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", netlist_text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasurementError(f"subcircuit {cell} is not in the netlist")
    devices = []
    for line in body.group(0).splitlines():
        if not re.match(r"^N\w*\s", line, re.IGNORECASE):
            continue
        fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
        if not fins or int(fins.group(1)) < 1:
            raise MeasurementError(f"no whole fin count in {cell}: {line.strip()}")
        devices.append((line.split()[0].lower(), int(fins.group(1))))
    if not devices:
        raise MeasurementError(f"subcircuit {cell} holds no device")
    return devices


def replica_devices(netlist_text):
    """The devices of refbuf's replica stage, in file order with refbuf's fins: those named as a device of
    starved_inv, alone or with a suffix after an underscore for each copy. Every starved_inv device must be
    there, as often as each other."""
    stage = {name for name, _ in subckt_devices(netlist_text, "starved_inv")}
    replica = [(name, fins) for name, fins in subckt_devices(netlist_text, "refbuf")
               if name in stage or name.rsplit("_", 1)[0] in stage]
    counts = {base: sum(1 for name, _ in replica if name == base or name.rsplit("_", 1)[0] == base)
              for base in stage}
    if min(counts.values()) < 1 or len(set(counts.values())) != 1:
        raise MeasurementError(f"refbuf does not hold whole copies of starved_inv: {counts}")
    return replica


def ring_instances(ring_text):
    """Instance names in the ring of the mux and of each stage 3 copy, a starved_inv from n2 to fb."""
    body = re.search(r"^\.subckt\s+ring\b.*?^\.ends", ring_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise MeasurementError("subcircuit ring is not in the ring netlist")
    mux, stage3 = [], []
    for line in body.group(0).splitlines():
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        cell = tokens[-1].lower()
        if cell == "inj_mux":
            mux.append(tokens[0].lower())
        elif cell == "starved_inv" and len(tokens) == 9 and tokens[3:5] == ["n2", "fb"]:
            stage3.append(tokens[0].lower())
    if len(mux) != 1 or not stage3:
        raise MeasurementError(f"the ring holds {len(mux)} muxes and {len(stage3)} stage 3 copies")
    return mux[0], stage3


def threshold_offsets(devices, seed):
    """delvtrand for each device path, 25 mV over the root of its fin count, drawn in the given order."""
    generator = np.random.default_rng(seed)
    return {path: SIGMA_ONE_FIN / np.sqrt(fins) * generator.standard_normal() for path, fins in devices}


def matched_devices(netlist_text, ring_text):
    """Every device that sees a pin edge, drives a pin or times the window, cell by cell in a fixed order, each
    device in file order over its instances. The retime block comes last, so that every other device keeps the
    offset that a seed gave it before the block was added."""
    mux, stage3 = ring_instances(ring_text)
    groups = [
        (subckt_devices(netlist_text, "bbpd"), ["xbbpd"]),
        (subckt_devices(netlist_text, "pdbuf"), ["xpd_reference", "xpd_feedback"]),
        (subckt_devices(netlist_text, "inj_mux"), [f"xring.{mux}"]),
        (replica_devices(netlist_text), ["xrefbuf"]),
        (subckt_devices(netlist_text, "starved_inv"), [f"xring.{name}" for name in stage3]),
        (subckt_devices(netlist_text, "retime"), ["xretime"]),
    ]
    return [(f"n.{instance}.{name}", fins) for devices, instances in groups
            for name, fins in devices for instance in instances]


def dac_statistics(corner, seeds, folder, module=DAC_MODULE):
    """Step sigma and worst step of the DAC over the same seeds, from the DAC bench's own function."""
    if importlib.util.find_spec(module) is None:
        raise MeasurementError(f"{module} is missing, so the DAC steps cannot be measured")
    figures = importlib.import_module(module).step_statistics(corner, list(seeds), folder)
    try:
        values = {name: float(figures[name]) for name in DAC_FIGURES}
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"the DAC statistics lack {error}") from error
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"the DAC statistics are not finite: {values}")
    return values


def cpu_minutes():
    used = os.times()
    return (used.user + used.system + used.children_user + used.children_system) / 60


def main():
    corner = spice.corner_from_environment()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    log_path = corner.workdir / "mismatch.log"
    if importlib.util.find_spec(DAC_MODULE) is None:
        print(f"mismatch bench: {DAC_MODULE} is missing, so the bench will fail after the detector figures",
              file=sys.stderr)
    slots = threading.Semaphore(SIMULATORS)

    # the DAC steps take one simulator for their whole run, the detector runs the other and both once they end
    def dac_steps():
        with slots:
            return dac_statistics(corner, range(SAMPLES), corner.workdir / "dac")

    dac_pool = ThreadPoolExecutor(max_workers=1)
    dac_future = dac_pool.submit(dac_steps)
    pool = ThreadPoolExecutor(max_workers=SIMULATORS)

    with log_path.open("w", buffering=1) as log:
        bench = Bench(corner, log, slots)
        devices = matched_devices(corner.netlist.read_text(), spice.circuit("ring").read_text())
        bench.note(f"{len(devices)} devices take threshold mismatch")

        ends = list(pool.map(lambda target: bench.operating_point(*target),
                             [("fast", FAST_TARGET), ("slow", SLOW_TARGET)]))

        # no mismatch, both band ends
        nominal = dict(zip([end.name for end in ends], pool.map(
            lambda end: bench.flip(end, NOMINAL_SPAN, NOMINAL_STEPS, f"{end.name}_nominal"), ends)))
        for end in ends:
            found = nominal[end.name]
            bench.note(f"{end.name} end: flip at source skew {found['skew'] * 1e12:+.4f} ps, pin skew "
                       f"{found['pin_skew'] * 1e12:+.4f} ps, offset {found['offset'] * 1e12:+.4f} ps, resolution "
                       f"{found['resolution'] * 1e12:.4f} ps, rising slope fb {found['slopes'][0] * 1e-9:.2f} and "
                       f"ref_g {found['slopes'][1] * 1e-9:.2f} mV/ps, selb fall, sel rise and fall at "
                       + ", ".join(f"{time * 1e12:.1f}" for time in found["window"]) + " ps")
        nominal_offset = worst_by_magnitude([found["offset"] for found in nominal.values()])
        pin_slope = min(found["pin_slope"] for found in nominal.values())

        # detector timing at the fast end, beside the first seeds
        fast = nominal["fast"]
        clear_future = pool.submit(lambda: bench.run(ends[0], fast["skew"] - CLEAR_SKEW, bench.folder / "clear",
                                                     preset="late", restart=bench.preset_start(ends[0], "late")))
        timing_futures = []
        if corner.name == "tt":
            timing_futures = [pool.submit(bench.resolution, ends[0], fast["skew"], preset)
                              for preset in ("late", "early")]

        # Fixed seeds, seed k for sample k. The first seeds run at both ends, and the rest only at the end
        # where the nominal offset and the spread of the first seeds promise the larger static phase error,
        # since twenty samples at both ends would double the bench's time.
        def sample(end, seed):
            found = bench.flip(end, SAMPLE_SPAN, SAMPLE_STEPS, f"{end.name}_seed{seed}",
                               threshold_offsets(devices, seed), nominal[end.name]["skew"],
                               nominal[end.name]["pin_skew"])
            bench.note(f"{end.name} sample {seed}: offset {found['offset'] * 1e12:+.4f} ps, pin skew "
                       f"{found['pin_skew'] * 1e12:+.4f} ps")
            return found["offset"]

        pilot_futures = {end.name: [pool.submit(sample, end, seed) for seed in range(PILOT_SAMPLES)] for end in ends}
        pilot = {name: [future.result() for future in futures] for name, futures in pilot_futures.items()}
        spread = {end.name: rms_deviation(pilot[end.name], nominal[end.name]["offset"]) for end in ends}
        expected = {end.name: abs(nominal[end.name]["offset"]) + 3 * spread[end.name] for end in ends}
        worse = max(ends, key=lambda end: expected[end.name])
        bench.note(f"pilot seeds 0 to {PILOT_SAMPLES - 1}: rms deviation from the nominal offset "
                   + ", ".join(f"{name} end {spread[name] * 1e12:.3f} ps (nominal size plus three of it "
                               f"{expected[name] * 1e12:.3f} ps)" for name in spread)
                   + f"; seeds {PILOT_SAMPLES} to {SAMPLES - 1} run at the {worse.name} end only")
        offsets = pilot[worse.name] + list(pool.map(lambda seed: sample(worse, seed), range(PILOT_SAMPLES, SAMPLES)))
        clear = clear_future.result()
        if clear["resolve_time"] is None:
            raise MeasurementError("early did not rise for a clearly early ring edge")
        timing = [future.result() for future in timing_futures]
        pool.shutdown()

    print(f"static_phase_error_ps = {static_phase_error(offsets) * 1e12:.4f}")
    print(f"offset_mean_ps = {np.mean(offsets) * 1e12:.4f}")
    print(f"offset_sigma_ps = {np.std(offsets, ddof=1) * 1e12:.4f}")
    print(f"nominal_offset_ps = {nominal_offset * 1e12:.4f}")
    for end in ends:
        print(f"{end.name}_nominal_offset_ps = {nominal[end.name]['offset'] * 1e12:.4f}")
        print(f"{end.name}_flip_pin_skew_ps = {nominal[end.name]['pin_skew'] * 1e12:.4f}")
    print(f"pin_slope_mv_per_ps = {pin_slope * 1e-9:.2f}")
    print(f"sample_end_band = {worse.band}")
    for end in ends:
        print(f"{end.name}_band = {end.band}")
        print(f"{end.name}_code = {end.code}")
    print(f"clock_to_early_ps = {clear['resolve_time'] * 1e12:.2f}")
    if timing:
        print(f"metastable_window_ps = {max(width for width, _ in timing) * 1e12:.6f}")
        print(f"slowest_resolve_ps = {max(time for _, time in timing) * 1e12:.2f}")
    print(f"mismatch bench: {bench.runs} detector runs, log {log_path}", file=sys.stderr)
    sys.stdout.flush()

    dac = dac_future.result()
    dac_pool.shutdown()
    print(f"dac_step_sigma_lsb = {dac['sigma_lsb']:.4f}")
    print(f"dac_worst_step_lsb = {dac['worst_lsb']:.4f}")

    # CPU time of the simulators by stage, which leaves out the bench's own
    bench.profile["dac"] = (SAMPLES, dac["cpu_seconds"])
    with log_path.open("a") as log:
        for stage, (runs, seconds) in bench.profile.items():
            line = f"profile {stage}: {runs} runs, {seconds / 60:.2f} CPU minutes"
            print(line, file=log)
            print(f"mismatch bench: {line}", file=sys.stderr)
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
