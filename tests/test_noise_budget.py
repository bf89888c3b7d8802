import numpy as np
import pytest
from scipy import signal

from model import noise_budget, noise_decks, noise_runs, phase_noise
from sim import spice
from sim.measure import MeasurementError

F0 = 5e9
PERIOD = 1 / F0


def known_gamma(phase):
    return 0.3 + np.cos(2 * np.pi * phase)


def synthetic_runs(charge, q_max, kicks=24, spacing=2, ring_delay=0.0):
    """Crossings of a ring whose phase advances by Gamma(x) dq / q_max at each kick, with a transient on the first
    crossings after a kick that the settling window must skip."""
    kick_times = 8 * PERIOD + np.arange(kicks) * (spacing * PERIOD + PERIOD / kicks)
    phases = (kick_times / PERIOD) % 1
    steps = -known_gamma(phases) * charge / q_max / (2 * np.pi * F0)
    reference, kicked = [], []
    for offset in (0.0, 0.17, 0.33, 0.5, 0.67, 0.83):
        times = ring_delay + (np.arange(kicks * spacing + 20) + offset) * PERIOD
        delay = np.zeros_like(times)
        for time, step in zip(kick_times, steps):
            after = times > time
            delay[after] += step * (1 + 0.5 * np.exp(-(times[after] - time) / (0.1 * PERIOD)))
        reference.append(times)
        kicked.append(times + delay)
    rises = reference[0]
    return reference, kicked, kick_times, rises, phases


def extracted_gamma(reference, kicked, kick_times, rises, charge, q_max):
    times, delays = phase_noise.crossing_delays(reference, kicked, PERIOD)
    shifts, _ = phase_noise.kick_shifts(times, delays, kick_times, PERIOD, tail=6)
    phases = phase_noise.kick_phases(rises, kick_times)
    return phases, phase_noise.gamma(shifts, charge, F0, q_max)


def test_isf_recovers_a_known_gamma_with_its_sign_and_scale():
    charge, q_max = 0.2e-15, 20e-15
    reference, kicked, kick_times, rises, phases = synthetic_runs(charge, q_max)
    found_phases, gamma = extracted_gamma(reference, kicked, kick_times, rises, charge, q_max)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert gamma == pytest.approx(known_gamma(phases), abs=0.01)
    assert phase_noise.gamma_rms(gamma) == pytest.approx(np.sqrt(0.3 ** 2 + 0.5), rel=0.01)
    assert phase_noise.cycle_mean(gamma) == pytest.approx(0.3, abs=0.01)


def test_isf_phase_counts_from_the_last_rising_crossing():
    charge, q_max = 0.2e-15, 20e-15
    reference, kicked, kick_times, rises, phases = synthetic_runs(charge, q_max, ring_delay=0.25 * PERIOD)
    found_phases, gamma = extracted_gamma(reference, kicked, kick_times, rises, charge, q_max)
    assert found_phases == pytest.approx((phases - 0.25) % 1, abs=1e-9)
    assert gamma == pytest.approx(known_gamma(phases), abs=0.01)


def test_charge_ratio_of_linear_and_halved_kicks():
    shifts = known_gamma(np.linspace(0, 1, 24, endpoint=False))
    assert phase_noise.charge_ratio(shifts, shifts) == pytest.approx(1.0)
    assert phase_noise.charge_ratio(0.5 * shifts, shifts) == pytest.approx(0.5)


def test_kick_shifts_reject_a_lost_crossing_and_crowded_kicks():
    reference, kicked, kick_times, _, _ = synthetic_runs(0.2e-15, 20e-15)
    kicked[2] = kicked[2][:-3]
    with pytest.raises(MeasurementError):
        phase_noise.crossing_delays(reference, kicked, PERIOD)
    times = np.arange(100) * PERIOD
    with pytest.raises(MeasurementError):
        phase_noise.kick_shifts(times, np.zeros(100), [10 * PERIOD, 10.5 * PERIOD], PERIOD)


def test_flat_minus_100_dbc_over_1_to_125_mhz_integrates_to_5_01_ps():
    frequency = np.geomspace(1e6, 125e6, 50)
    timing = np.full(frequency.size, 2 * 1e-10 / (2 * np.pi * F0) ** 2)
    assert phase_noise.dbc_per_hz(timing, F0) == pytest.approx(-100.0)
    expected = np.sqrt(2e-10 * 124e6) / (2 * np.pi * F0)
    assert expected == pytest.approx(5.0127e-12, rel=1e-4)
    assert phase_noise.rms_jitter(frequency, timing, 1e6, 125e6) == pytest.approx(expected, rel=1e-3)


def test_jitter_integral_rejects_a_short_or_broken_spectrum():
    frequency = np.geomspace(2e6, 125e6, 50)
    with pytest.raises(MeasurementError):
        phase_noise.rms_jitter(frequency, np.ones(50) * 1e-30, 1e6, 125e6)
    frequency = np.geomspace(1e6, 125e6, 50)
    broken = np.ones(50) * 1e-30
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_noise.rms_jitter(frequency, broken, 1e6, 125e6)


def random_walk(sigma):
    """A ring whose period jitters by sigma each cycle, independently."""
    return lambda frequency: phase_noise.free_running(frequency, 2 * sigma ** 2 / PERIOD, 0.0, 1e6, 1.0, F0)


def test_injection_every_cycle_leaves_only_the_reference():
    frequency = np.geomspace(1e6, 2e9, 40)
    ring = phase_noise.injected_ring(frequency, random_walk(1e-12), 1, F0)
    assert np.max(np.abs(ring)) < 1e-12 * random_walk(1e-12)(frequency).max()
    reference = lambda frequency: np.full_like(frequency, 2e-25 / F0)
    assert phase_noise.injected_edge(frequency, reference, 1, F0) == pytest.approx(reference(frequency))


@pytest.mark.parametrize("n", [20, 200])
def test_injection_every_n_cycles_against_hand_results(n):
    sigma = 1e-12
    ring_frequency = F0
    # total variance: the walk restarts at each injection, so it averages sigma^2 (N - 1) / 2
    frequency = np.linspace(1.0, ring_frequency / 2, 200001)[1:]
    frequency = frequency[np.abs((frequency * n / ring_frequency) - np.round(frequency * n / ring_frequency)) > 1e-6]
    output = phase_noise.injected_ring(frequency, random_walk(sigma), n, ring_frequency)
    assert np.trapezoid(output, frequency) == pytest.approx(sigma ** 2 * (n - 1) / 2, rel=0.01)
    # low-frequency level: 2 T sigma^2 times the variance sum over one period, (N - 1)(2N - 1) / 6
    low = phase_noise.injected_ring(np.array([1e3]), random_walk(sigma), n, ring_frequency)[0]
    assert low == pytest.approx(2 * PERIOD * sigma ** 2 * (n - 1) * (2 * n - 1) / 6, rel=0.01)


def test_partial_injection_against_a_simulated_loop():
    rng = np.random.default_rng(7)
    sigma, n, beta = 1e-12, 5, 0.5
    x = np.cumsum(rng.normal(0, sigma, n * 40000))
    y = np.empty_like(x)
    held = 0.0
    for k in range(x.size // n):
        held = (1 - beta) * held - beta * x[k * n]
        y[k * n:(k + 1) * n] = x[k * n:(k + 1) * n] + held
    frequency, simulated = signal.welch(y, fs=F0, nperseg=4096, detrend=False)
    model = phase_noise.injected_ring(frequency[1:], random_walk(sigma), n, F0, beta)
    inside = (frequency[1:] > 5e6) & (frequency[1:] < 2e9) & np.isfinite(model)
    assert np.median(simulated[1:][inside] / model[inside]) == pytest.approx(1.0, abs=0.05)
    # a cross term of the wrong sign would miss by far more
    wrong = random_walk(sigma)(frequency[1:]) * (1 + 2 * np.real(
        phase_noise.injection_gain(frequency[1:], n, F0, beta) * phase_noise.hold_transfer(frequency[1:], n, F0)))
    assert np.median(simulated[1:][inside] / (wrong[inside] + model[inside])) < 0.8


def test_flicker_of_one_device_adds_coherently_and_white_does_not():
    h = np.array([1.0, -1.0, 1.0, -1.0])
    density = np.full(4, 4.0)
    assert phase_noise.white_rate(h, density) == pytest.approx(4.0)
    assert phase_noise.flicker_rate(h, density) == pytest.approx(0.0)
    assert phase_noise.flicker_rate(np.abs(h), density) == pytest.approx(4.0)


def test_device_between_two_held_nodes_takes_the_difference():
    delay = {"a": np.array([1.0, 2.0]), "b": np.array([0.5, 3.0])}
    assert noise_budget.device_sensitivity(delay, ["a"]) == pytest.approx([1.0, 2.0])
    assert noise_budget.device_sensitivity(delay, ["a", "b"]) == pytest.approx([0.5, -1.0])
    with pytest.raises(MeasurementError):
        noise_budget.device_sensitivity(delay, ["a", "b", "a"])


NOISE_HEADER = ("frequency frequency inoise_spectrum onoise_n.x1.n1 onoise_n.x1.n1_1overf onoise_n.x1.n1_id "
                "onoise_n.x1.n1_id onoise_rload onoise_rload_thermal onoise_spectrum\n")


def test_read_noise_splits_thermal_and_flicker(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(NOISE_HEADER + "1e6 1e6 1 5 4 0 3 0 0 5\n1e9 1e9 1 3.0000167 0.004 0 3 0 0 3.0000167\n")
    frequency, devices = noise_decks.read_noise(path)
    assert list(frequency) == [1e6, 1e9]
    assert devices["n.x1.n1"]["flicker"] == pytest.approx([16.0, 1.6e-5])
    assert devices["n.x1.n1"]["thermal"] == pytest.approx([9.0, 9.0])


def test_read_noise_gives_a_source_to_the_longest_generator_it_extends(tmp_path):
    path = tmp_path / "noise.txt"
    header = ("frequency onoise_n.xa.nin_a onoise_n.xa.nin_a_id onoise_n.xa.nin_a_1overf onoise_n.x1 onoise_n.x1_id "
              "onoise_n.x1_b onoise_n.x1_b_id onoise_spectrum\n")
    path.write_text(header + "1e6 5 3 4 2 2 0 1 5.477225575\n")
    frequency, devices = noise_decks.read_noise(path)
    assert sorted(devices) == ["n.x1", "n.x1_b", "n.xa.nin_a"]
    assert devices["n.xa.nin_a"]["thermal"] == pytest.approx([9.0])
    assert devices["n.xa.nin_a"]["flicker"] == pytest.approx([16.0])
    assert devices["n.x1"]["thermal"] == pytest.approx([4.0])
    assert devices["n.x1_b"]["thermal"] == pytest.approx([1.0])
    assert noise_decks.underscore_prefixes("onoise_n.x1_b_id") == ["onoise_n.x1_b", "onoise_n.x1"]
    assert noise_decks.underscore_prefixes("frequency") == []


def test_read_noise_rejects_missing_garbled_and_inconsistent_files(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise_decks.read_noise(tmp_path / "absent.txt")
    path = tmp_path / "garbled.txt"
    path.write_text(NOISE_HEADER + "1e6 1e6 1 5 4 0\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        noise_decks.read_noise(path)
    path.write_text(NOISE_HEADER + "1e6 1e6 1 5 4 0 3 0 0 9\n")
    with pytest.raises(spice.SimulationError):
        noise_decks.read_noise(path)
    path.write_text(NOISE_HEADER + "1e6 1e6 1 nan 4 0 3 0 0 5\n")
    with pytest.raises(spice.SimulationError):
        noise_decks.read_noise(path)


def test_read_ac_and_noise_parameters(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency i(vhold_n1) i(vhold_n1)\n 1e9 -1e-4 -6.28e-6\n")
    frequency, values = noise_decks.read_ac(path)
    assert frequency == 1e9 and values["i(vhold_n1)"] == pytest.approx(-1e-4 - 6.28e-6j)
    path.write_text(" frequency i(vhold_n1) i(vhold_n2)\n 1e9 -1e-4 -6.28e-6\n")
    with pytest.raises(spice.SimulationError):
        noise_decks.read_ac(path)
    log = (" bsimcmg_va models (A simulator independent device loaded with OSDI)\n"
           "      model              pmos_lvt              nmos_lvt\n\n"
           "       noia              6.25e+39              6.25e+39\n"
           "       noib             3.125e+24             3.125e+24\n"
           "       noic              8.75e+07              8.75e+07\n"
           "         ef                     1                     1\n"
           "         em               4.1e+07               4.1e+07\n")
    assert noise_decks.noise_parameters(log)["nmos_lvt"]["noia"] == "6.25e+39"
    with pytest.raises(spice.SimulationError):
        noise_decks.noise_parameters("Note: Simulation executed from .control section\n")
    with pytest.raises(spice.SimulationError):
        noise_decks.noise_parameters(log.replace("         em               4.1e+07               4.1e+07\n", ""))


def test_an_aborted_noise_run_fails(tmp_path):
    deck = ("aborted\nV1 a 0 dc 1 ac 1\nR1 a b 1k\nR2 b 0 1k\n.control\nnoise v(b) V1 dec 1 1e6 1e7 1\n"
            "echo simulation(s) aborted\n.endc\n.end\n")
    with pytest.raises(spice.SimulationError):
        noise_runs.simulate(deck, "aborted", tmp_path)


def test_stage_map_reads_the_ring_copies():
    stage = noise_decks.StageMap()
    assert stage.copies == {"n2": ["xstage2a", "xstage2b"], "fb": ["xstage3a", "xstage3b", "xstage3c"]}
    assert stage.copies_of("n.xring.xstage3a.nnstarve") == 3
    assert stage.copies_of("n.xring.xstage3b.nnstarve") == 0
    assert stage.copies_of("n.xring.xmux.nnfb1") == 1
    assert len(stage.held_nodes()) == 13
