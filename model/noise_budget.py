import csv
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import noise_decks, noise_runs, phase_noise
from sim import measure, spice

REFERENCE_HZ = 250e6
N = 20
TARGET_HZ = N * REFERENCE_HZ
BAND = (1e6, 125e6)
# the injection is taken to replace the ring's edge outright where no measured strength is given
BETA = 1.0
BETA_SOURCE = "taken as 1, the injection replacing the ring's edge outright"
# the specification's ceiling on the tracking bandwidth, the worst case for the detector's share
LOOP_BANDWIDTH = 5e6
BANDWIDTH_SOURCE = "the specification's ceiling on the tracking bandwidth"
# the detector compares two matched buffers, so the clock buffer's noise counts twice
DETECTOR_BUFFERS = 2
GRID = np.geomspace(*BAND, 241)
BIAS_FREQUENCIES = (1e4, 1e10, 10)

GROUPS = (("mux", "n.xring.xmux."), ("stage 2", "n.xring.xstage2"), ("stage 3", "n.xring.xstage3"),
          ("band banks", "n.xring.xband"))
EDGE_GROUPS = (("reference path", ("n.xrefbuf.", "r.xrefbuf.")), ("mux", ("n.xring.xmux.",)),
               ("detector", ("n.xpd_clock.",)))


def log(message):
    print(message, file=sys.stderr, flush=True)


def device_sensitivity(delay, nodes):
    """Edge delay per unit of a device's current: that of the held node it feeds, or for a channel between two
    held nodes the difference, since its current leaves one and enters the other."""
    if len(nodes) == 1:
        return delay[nodes[0]]
    if len(nodes) == 2:
        return delay[nodes[0]] - delay[nodes[1]]
    raise measure.MeasurementError(f"a device reaches {len(nodes)} held nodes: {nodes}")


def ring_rates(sensitivity, devices):
    """White and flicker timing coefficients of every ring device, each copy of a repeated stage counted."""
    white, flicker = {}, {}
    for name, noise in devices.items():
        h = device_sensitivity(sensitivity.delay, noise.nodes)
        white[name] = noise.copies * phase_noise.white_rate(h, noise.thermal)
        flicker[name] = noise.copies * phase_noise.flicker_rate(h, noise.flicker)
    return white, flicker


def edge_variances(sensitivity, devices):
    """Variance of the read crossing from each device's white noise, sum of h^2 S / 2 over the edge, and its
    flicker spectrum at the lower noise frequency, (sum of h sqrt(S))^2."""
    step = sensitivity.offsets[1] - sensitivity.offsets[0]
    white, flicker = {}, {}
    for name, noise in devices.items():
        h = device_sensitivity(sensitivity.delay, noise.nodes)
        white[name] = noise.copies * float(np.sum(h ** 2 * noise.thermal / 2) * step)
        flicker[name] = noise.copies * float(np.sum(h * np.sqrt(noise.flicker)) * step) ** 2
    return white, flicker


def flicker_exponent(devices):
    """Slope of the summed flicker density between the two noise frequencies, per decade."""
    low, high = noise_runs.NOISE_FREQUENCIES
    at_low = sum(noise.copies * np.mean(noise.flicker) for noise in devices.values())
    at_high = sum(noise.copies * np.mean(noise.flicker_high) for noise in devices.values())
    if at_low <= 0 or at_high <= 0:
        raise measure.MeasurementError("no flicker noise was found")
    return float(np.log(at_low / at_high) / np.log(high / low))


def group_of(name, groups):
    for label, prefixes in groups:
        if name.startswith(prefixes):
            return label
    return "other"


def reference_rate(white_variance, flicker, flicker_at, exponent):
    """Spectrum of a sequence of injected-edge errors at the reference rate, periodic in the reference frequency:
    white of the given variance and flicker of the given density at flicker_at."""
    def spectrum(frequency):
        folded = np.abs((np.asarray(frequency, dtype=float) + REFERENCE_HZ / 2) % REFERENCE_HZ - REFERENCE_HZ / 2)
        return 2 * white_variance / REFERENCE_HZ + flicker * (flicker_at / folded) ** exponent
    return spectrum


def bias_spectrum(frequency_grid, rate_density, ring_frequency):
    """Timing spectrum of the ring from the noise of its timing rate, interpolated in log-log from the bias deck."""
    period = 1 / ring_frequency
    def spectrum(frequency):
        folded = np.abs((np.asarray(frequency, dtype=float) + ring_frequency / 2) % ring_frequency - ring_frequency / 2)
        rate = np.exp(np.interp(np.log(folded), np.log(frequency_grid), np.log(rate_density ** 2)))
        return rate / (2 * np.sin(np.pi * folded * period) / period) ** 2
    return spectrum


def bias_noise(corner, folder, code, rate_vn, rate_vp):
    """Noise density of the ring's timing rate from the bias and DAC, and the share of each block at the lower
    noise frequency."""
    deck = noise_decks.bias_deck(corner, code, rate_vn, rate_vp, BIAS_FREQUENCIES)
    noise_runs.simulate(deck, "bias_noise", folder)
    frequency, devices = noise_decks.read_noise(Path(folder) / "rate_noise.txt")
    density = np.sqrt(sum(entry["thermal"] + entry["flicker"] for entry in devices.values()))
    if frequency.size < 10 or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise spice.SimulationError(f"garbled bias noise in {folder}")
    at = np.argmin(np.abs(np.log(frequency / noise_runs.NOISE_FREQUENCIES[0])))
    shares = {}
    for name, entry in devices.items():
        label = ("DAC filter resistors" if name.startswith("r.xidac.") else "DAC devices" if name.startswith("n.xidac.")
                 else "bias" if name.startswith(("n.xbias.", "r.xbias.")) else "other")
        shares[label] = shares.get(label, 0.0) + (entry["thermal"][at] + entry["flicker"][at]) / density[at] ** 2
    return frequency, density, shares


def timing_rate(sensitivity, currents, stage):
    """The ring's timing rate for a volt on a starving gate: the cycle mean of h times the current that the volt
    drives into each held node, every stage copy counted."""
    total = 0.0
    for node, current in currents.items():
        copies = len(stage.copies["n2" if ".xstage2" in node else "fb"]) if node.startswith("xring.") else 1
        total += copies * phase_noise.cycle_mean(sensitivity.delay[node] * current)
    return total


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def budget(corner, folder, point=None, bandwidth=LOOP_BANDWIDTH, beta=BETA, bandwidth_source=BANDWIDTH_SOURCE,
           beta_source=BETA_SOURCE):
    """The random-jitter budget at one corner; returns the output spectra by source and the integrated jitter."""
    return shape(analyse(corner, folder, point), bandwidth, beta, bandwidth_source, beta_source)


def analyse(corner, folder, point=None):
    """The budget's simulations at one corner: the ring's sensitivities and device noise, the bias and DAC's rate
    noise and the injected edge's noise, which shape() turns into spectra for a bandwidth and an injection
    strength."""
    folder = Path(folder)
    # threads wait on one another's runs, so there are more of them than simulations at a time
    with ThreadPoolExecutor(6) as pool:
        if point is None:
            point = noise_runs.operating_point(corner, folder / "operating_point", TARGET_HZ)
        log(f"operating point: band {point.band} code {point.code}, {point.frequency / 1e9:.4f} GHz, "
            f"vn {point.vn:.4f} V, vp {point.vp:.4f} V")
        edge_job = pool.submit(noise_runs.reference_analysis, corner, folder / "reference_path", point, pool)
        ring, devices, currents, parameters, stage = noise_runs.ring_analysis(corner, folder / "ring", point, pool)
        edges, edge_devices, _ = edge_job.result()
    f0 = ring.frequency

    # impulse sensitivity functions
    isf = {}
    for node, delay in ring.delay.items():
        q_max = ring.capacitance[node] * corner.vdd
        isf[node] = phase_noise.gamma(delay, 1.0, f0, q_max)
        log(f"{node}: C {ring.capacitance[node] * 1e15:.2f} fF, q_max {q_max * 1e15:.2f} fC, Gamma rms "
            f"{phase_noise.gamma_rms(isf[node]):.3f}, dc {phase_noise.cycle_mean(isf[node]):+.3f}, "
            f"kick scatter {ring.scatter[node] * 1e15:.1f} fs")

    # free-running ring
    white, flicker = ring_rates(ring, devices)
    exponent = flicker_exponent(devices)
    flicker_at = noise_runs.NOISE_FREQUENCIES[0]
    white_total, flicker_total = sum(white.values()), sum(flicker.values())
    log(f"free-running ring: cycle jitter from white noise {np.sqrt(white_total / f0 / 2) * 1e12:.3f} ps, "
        f"flicker falling as f^-{exponent:.2f}")
    for label, _ in [*GROUPS, ("other", None)]:
        share_white = sum(value for name, value in white.items() if group_of(name, GROUPS) == label) / white_total
        share_flicker = sum(value for name, value in flicker.items() if group_of(name, GROUPS) == label) / flicker_total
        log(f"  {label}: {100 * share_white:.1f} % of the white and {100 * share_flicker:.1f} % of the flicker")

    # starving gates
    rate_vn = timing_rate(ring, currents["vn"], stage)
    rate_vp = timing_rate(ring, currents["vp"], stage)
    nearest = sorted(sorted(point.runs, key=lambda code: abs(code - point.code))[:2])
    if len(nearest) == 2:
        (code_a, low), (code_b, high) = [(code, point.runs[code]) for code in nearest]
        predicted = -(rate_vn * (high["vn"] - low["vn"]) + rate_vp * (high["vp"] - low["vp"])) / (code_b - code_a)
        measured = (high["frequency"] / low["frequency"] - 1) / (code_b - code_a)
        log(f"the sensitivities predict {100 * predicted:.4f} % per code from vn and vp, the free-running runs give "
            f"{100 * measured:.4f} %")
    bias_frequency, bias_density, shares = bias_noise(corner, folder / "bias", point.code, rate_vn, rate_vp)
    log(f"timing rate {rate_vn:+.3f} per volt on vn and {rate_vp:+.3f} on vp; its noise from bias and DAC is "
        f"{bias_density[0]:.3g} per root Hz at {bias_frequency[0]:g} Hz; at 1 MHz "
        + ", ".join(f"{label} {100 * share:.1f} %" for label, share in sorted(shares.items(), key=lambda x: -x[1])))

    # reference path, mux and detector at the injected edge
    edge_white, edge_flicker = edge_variances(edges, edge_devices)
    edge_exponent = flicker_exponent(edge_devices)
    per_edge = {label: (sum(v for name, v in edge_white.items() if group_of(name, EDGE_GROUPS) == label),
                        sum(v for name, v in edge_flicker.items() if group_of(name, EDGE_GROUPS) == label))
                for label, _ in EDGE_GROUPS}
    for label, (variance, _) in per_edge.items():
        log(f"{label}: {np.sqrt(variance) * 1e15:.1f} fs rms white on each edge")
    write_isf(folder / "isf.csv", ring, isf)
    return {"corner": corner.name, "folder": folder, "point": point, "frequency": f0, "parameters": parameters,
            "white": white_total, "flicker": flicker_total, "flicker_at": flicker_at, "exponent": exponent,
            "bias_frequency": bias_frequency, "bias_density": bias_density, "per_edge": per_edge,
            "edge_exponent": edge_exponent}


def checked_inputs(bandwidth, beta):
    """The loop bandwidth must be positive and the injection strength must leave a stable injection, 0 < beta < 2,
    since the error left after an injection is (1 - beta) of the error before it."""
    if not (np.isfinite(bandwidth) and bandwidth > 0):
        raise measure.MeasurementError(f"loop bandwidth {bandwidth} Hz")
    if not (np.isfinite(beta) and 0 < beta < 2):
        raise measure.MeasurementError(f"injection strength {beta} leaves no stable injection")
    return float(bandwidth), float(beta)


def shape(analysis, bandwidth=LOOP_BANDWIDTH, beta=BETA, bandwidth_source=BANDWIDTH_SOURCE, beta_source=BETA_SOURCE):
    """Output spectra by source and the integrated jitter from the budget's simulations, with the detector's noise
    tracked up to bandwidth and the injection taking the share beta of the error at the injected edge."""
    bandwidth, beta = checked_inputs(bandwidth, beta)
    f0, folder = analysis["frequency"], Path(analysis["folder"])
    white_total, flicker_total = analysis["white"], analysis["flicker"]
    flicker_at, exponent = analysis["flicker_at"], analysis["exponent"]
    per_edge, edge_exponent = analysis["per_edge"], analysis["edge_exponent"]
    log(f"shaping with beta {beta:g} ({beta_source}) and the detector's noise tracked up to {bandwidth / 1e6:g} MHz "
        f"({bandwidth_source})")

    # output spectra
    ring_white = lambda f: phase_noise.free_running(f, white_total, 0.0, flicker_at, exponent, f0)
    ring_flicker = lambda f: phase_noise.free_running(f, 0.0, flicker_total, flicker_at, exponent, f0)
    ring_bias = bias_spectrum(analysis["bias_frequency"], analysis["bias_density"], f0)
    sources = {
        "ring thermal": phase_noise.injected_ring(GRID, ring_white, N, f0, beta),
        "ring flicker": phase_noise.injected_ring(GRID, ring_flicker, N, f0, beta),
        "bias and DAC": phase_noise.injected_ring(GRID, ring_bias, N, f0, beta),
    }
    for label in ("reference path", "mux"):
        variance, flicker_density = per_edge[label]
        spectrum = reference_rate(variance, flicker_density, flicker_at, edge_exponent)
        sources[label] = phase_noise.injected_edge(GRID, spectrum, N, f0, beta)
    variance, flicker_density = per_edge["detector"]
    spectrum = reference_rate(DETECTOR_BUFFERS * variance, DETECTOR_BUFFERS * flicker_density, flicker_at,
                              edge_exponent)
    sources["detector"] = phase_noise.tracked(GRID, spectrum, N, f0, bandwidth)
    free = ring_white(GRID) + ring_flicker(GRID) + ring_bias(GRID)
    total = sum(sources.values())
    jitter = {label: phase_noise.rms_jitter(GRID, spectrum, *BAND) for label, spectrum in sources.items()}
    jitter["total"] = phase_noise.rms_jitter(GRID, total, *BAND)
    write_spectra(folder / "noise_spectra.csv", GRID, sources, total, free, f0)
    plot_spectra(folder / "noise_spectra.png", GRID, sources, total, free, f0, analysis["corner"])
    return {"point": analysis["point"], "frequency": f0, "jitter": jitter, "parameters": analysis["parameters"],
            "beta": beta, "bandwidth": bandwidth, "beta_source": beta_source, "bandwidth_source": bandwidth_source}


def write_spectra(path, frequency, sources, total, free, ring_frequency):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", *[f"{label.replace(' ', '_')}_dbc_hz" for label in sources], "total_dbc_hz",
                         "free_running_ring_dbc_hz"])
        for index, f in enumerate(frequency):
            values = [phase_noise.dbc_per_hz(spectrum[index], ring_frequency) for spectrum in sources.values()]
            writer.writerow([f"{f:.6e}", *[f"{value:.2f}" for value in values],
                             f"{phase_noise.dbc_per_hz(total[index], ring_frequency):.2f}",
                             f"{phase_noise.dbc_per_hz(free[index], ring_frequency):.2f}"])


def write_isf(path, ring, isf):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase", *[f"gamma_{node}" for node in isf], *[f"delay_s_per_c_{node}" for node in isf]])
        for index in np.argsort(ring.phases):
            writer.writerow([f"{ring.phases[index]:.4f}", *[f"{isf[node][index]:.4f}" for node in isf],
                             *[f"{ring.delay[node][index]:.5e}" for node in isf]])


def plot_spectra(path, frequency, sources, total, free, ring_frequency, corner_name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for label, spectrum in sources.items():
        axes.semilogx(frequency, phase_noise.dbc_per_hz(spectrum, ring_frequency), label=label)
    axes.semilogx(frequency, phase_noise.dbc_per_hz(total, ring_frequency), "k", linewidth=2, label="total")
    axes.semilogx(frequency, phase_noise.dbc_per_hz(free, ring_frequency), "k--", label="free-running ring")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"liemdll phase noise at {ring_frequency / 1e9:.2f} GHz, {corner_name}, model estimate")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def report(result):
    for label, value in result["jitter"].items():
        if label != "total":
            print(f"jitter_{label.replace(' ', '_').lower()}_ps = {value * 1e12:.3f}")
    print(f"jitter_rms_ps = {result['jitter']['total'] * 1e12:.3f}")
    models = ", ".join(f"{model} " + " ".join(f"{key.upper()}={value}" for key, value in values.items())
                       for model, values in sorted(result["parameters"].items()))
    log(f"jitter_rms_ps is an estimate from .noise at frozen bias points of the cycle and impulse sensitivities "
        f"from charge kicks (schematic), integrated from 1 to 125 MHz at {result['frequency'] / 1e9:.3f} GHz, N = {N}. "
        f"The ASAP7 model cards set no noise parameters, so the BSIM-CMG defaults apply: {models}. The injection "
        f"takes the share beta = {result['beta']:.3f} of the error at the injected edge ({result['beta_source']}), "
        f"and the detector's noise passes the frequency loop up to {result['bandwidth'] / 1e6:.3f} MHz "
        f"({result['bandwidth_source']}).")


def main():
    started = time.time()
    corner = spice.corner_from_environment()
    log(f"noise budget at {corner.name}: {corner.vdd} V, {corner.temp} C")
    report(budget(corner, corner.workdir))
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    log(f"wall time {(time.time() - started) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, ValueError) as error:
        log(f"noise budget failed: {error}")
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        sys.exit(1)
