import numpy as np
import pytest
from scipy.special import jv

from sim import measure
from sim.measure import MeasurementError

F0 = 5.0e9
FREF = 250e6


def clock(frequency, duty=0.5, cycles=40, points=200, delay=0.0):
    t = np.linspace(0, cycles / frequency, cycles * points + 1)
    phase = ((t - delay) * frequency) % 1.0
    return t, np.where(phase < duty, 0.7, 0.0)


def sawtooth_clock(step_s, periods=16, points_per_cycle=256):
    # the ring's edges drift by step_s over each reference period and are pulled back at injection
    t = np.linspace(0, periods / FREF, int(periods * F0 / FREF) * points_per_cycle + 1)
    drift = step_s * ((t * FREF) % 1.0)
    return t, np.sin(2 * np.pi * F0 * (t - drift))


# crossings and frequency

def test_crossings_rise_and_fall_are_not_swapped():
    t, v = clock(1e9, duty=0.3, cycles=4, points=1000, delay=0.1e-9)
    rises = measure.crossings(t, v, 0.35, "rise")
    falls = measure.crossings(t, v, 0.35, "fall")
    assert rises[0] == pytest.approx(0.1e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.4e-9, abs=2e-12)


def test_frequency_known_answer():
    t, v = clock(4.0e9)
    assert measure.frequency(t, v, 0.35) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_needs_cycles():
    t, v = clock(1e9, cycles=2)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 0.35)


def test_crossings_reject_garbled_time():
    t, v = clock(1e9)
    t[5] = t[3]
    with pytest.raises(MeasurementError):
        measure.crossings(t, v, 0.35)
    with pytest.raises(MeasurementError):
        measure.crossings(t[:-1], v, 0.35)


# duty

def test_duty_known_answer_and_not_its_complement():
    t, v = clock(3.0e9, duty=0.42, points=1000)
    duties = measure.duty_cycles(t, v, 0.35)
    assert np.allclose(duties, 0.42, atol=2e-3)


def test_duty_rejects_a_stopped_clock():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.duty_cycles(t, np.full_like(t, 0.7), 0.35)


# power

def test_power_known_answer():
    t = np.linspace(0, 10e-9, 1001)
    current = np.full_like(t, -2e-3)
    current[t > 5e-9] = -4e-3
    assert measure.average_power(t, current, 0.7, 0, 5e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert measure.average_power(t, current, 0.7, 0, 10e-9) == pytest.approx(2.1e-3, rel=2e-3)


def test_power_rejects_window_outside():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        measure.average_power(t, np.ones_like(t), 0.7, 5e-9, 12e-9)


def test_power_rejects_nan():
    t = np.linspace(0, 10e-9, 101)
    current = np.ones_like(t)
    current[50] = np.nan
    with pytest.raises(MeasurementError):
        measure.average_power(t, current, 0.7, 0, 5e-9)


# reference spur

def test_spur_of_clean_carrier_is_negligible():
    t, v = clock(F0, cycles=16 * 20 + 4, points=64)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) < -55
    t = np.linspace(0, 17 / FREF, 17 * 20 * 64 + 1)
    assert measure.reference_spur_dbc(t, np.sin(2 * np.pi * F0 * t), F0, FREF, 0.0, 16) < -100


def test_spur_of_phase_modulation_known_answer():
    beta = 0.02
    t = np.linspace(0, 17 / FREF, 17 * 20 * 256 + 1)
    v = np.sin(2 * np.pi * F0 * t + beta * np.sin(2 * np.pi * FREF * t))
    expected = 20 * np.log10(jv(1, beta) / jv(0, beta))
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(expected, abs=0.2)


def test_spur_of_periodic_step_matches_budget_formula():
    # a drift of 2 ps once a reference period gives 20 log10(f0 * 2 ps) = -40 dBc
    t, v = sawtooth_clock(2e-12)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(-40.0, abs=0.5)
    t, v = sawtooth_clock(4e-12)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16) == pytest.approx(-34.0, abs=0.5)


@pytest.mark.parametrize("sign", [-1, 1])
def test_spur_takes_the_worse_sideband_on_either_side(sign):
    t = np.linspace(0, 16 / FREF, 16 * 20 * 64 + 1)
    v = np.sin(2 * np.pi * F0 * t) + 0.01 * np.sin(2 * np.pi * (F0 + sign * FREF) * t) \
        + 0.001 * np.sin(2 * np.pi * (F0 - sign * FREF) * t)
    assert measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 15) == pytest.approx(-40.0, abs=0.3)


def test_spur_rejects_short_or_fractional_window():
    t, v = clock(F0, cycles=100, points=64)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 16)
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(t, v, F0, FREF, 0.0, 1.5)


# injected-edge error and lock

def test_edge_errors_sign_and_size():
    t = np.linspace(0, 20e-9, 200001)
    reference = np.where(((t - 1e-9) % 4e-9) < 2e-9, 0.7, 0.0) * (t >= 1e-9)
    feedback = np.where(((t - 1e-9 + 3e-12) % 0.2e-9) < 0.1e-9, 0.7, 0.0)
    edges, errors = measure.edge_errors(t, reference, feedback, 0.35)
    assert edges.size == 5
    assert np.allclose(errors, -3e-12, atol=2e-13)


def test_edge_errors_reject_missing_feedback():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.edge_errors(t, np.where(t > 1e-9, 0.7, 0.0), np.zeros_like(t), 0.35)


# select timing

def select_trace(margins, period=4e-9, ring_period=200e-12):
    """sel pulses of half a ring period opening margins[k] before the reference edge k at the mux pin."""
    t = np.linspace(0, (len(margins) + 1) * period, (len(margins) + 1) * 40000 + 1)
    reference_edges = period * (1 + np.arange(len(margins)))
    sel = np.zeros_like(t)
    for edge, margin in zip(reference_edges, margins):
        sel[(t >= edge - margin) & (t < edge - margin + ring_period / 2)] = 0.7
    return t, sel, reference_edges


def test_select_margins_sign_and_size():
    t, sel, edges = select_trace([12e-12, -8e-12, 30e-12])
    margins = measure.select_margins(t, sel, None, 0.35, edges, window=200e-12)
    assert np.allclose(margins, [12e-12, -8e-12, 30e-12], atol=0.2e-12)


def test_select_margins_flag_an_edge_without_select():
    t, sel, edges = select_trace([12e-12, 12e-12])
    edges = np.append(edges, edges[-1] + 4e-9)
    margins = measure.select_margins(t, sel, None, 0.35, edges, window=200e-12)
    assert np.isfinite(margins[:2]).all() and np.isnan(margins[2])


def test_select_margins_reject_missing_select_or_edges():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasurementError):
        measure.select_margins(t, np.zeros_like(t), None, 0.35, [4e-9], window=200e-12)
    t, sel, edges = select_trace([12e-12])
    with pytest.raises(MeasurementError):
        measure.select_margins(t, sel, None, 0.35, [], window=200e-12)


# lock verdict

LOCK_CODE = 60.3


def locked_cycles(count=20):
    """Columns of a locked run: small alternating errors, no miss, sel 12 ps ahead, tracking gain, code at lock."""
    return {"errors_s": np.where(np.arange(count) % 2, 1e-12, -1e-12), "misses": np.zeros(count),
            "margins_s": np.full(count, 12e-12), "gains": np.full(count, 9),
            "codes": LOCK_CODE + 0.02 * (np.arange(count) % 3), "decisions": (np.arange(count) % 2 == 0).astype(int)}


def verdict(columns, **options):
    return measure.lock_verdict(columns["errors_s"], columns["misses"], columns["margins_s"], columns["gains"],
                                columns["codes"], LOCK_CODE, columns["decisions"], **options)


def test_lock_accepts_a_clean_locked_run():
    locked, checks, worst = verdict(locked_cycles())
    assert locked and all(checks.values())
    assert worst["select_margin_ps"] == pytest.approx(12.0) and worst["misses"] == 0
    assert worst["lowest_gain"] == 9 and abs(worst["worst_error_ps"]) == pytest.approx(1.0)


def test_lock_rejects_a_miss():
    columns = locked_cycles()
    columns["misses"][-5] = 1
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["no_miss"] and worst["misses"] == 1


def test_lock_rejects_a_select_timed_injection():
    # sel opened after the reference, so the injected edge followed sel
    columns = locked_cycles()
    columns["margins_s"][-3] = -4e-12
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["reference_timed"] and worst["select_margin_ps"] == pytest.approx(-4.0)
    columns = locked_cycles()
    columns["margins_s"][-3] = np.nan
    locked, checks, _ = verdict(columns)
    assert not locked and not checks["reference_timed"]


def test_lock_rejects_a_stalled_gain():
    columns = locked_cycles()
    columns["gains"][:] = 8
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["tracking_gain"] and worst["lowest_gain"] == 8
    columns = locked_cycles()
    columns["gains"][-16] = 8
    assert not verdict(columns)[0]


@pytest.mark.parametrize("offset", [0.51, -0.51])
def test_lock_rejects_a_code_half_a_code_off(offset):
    columns = locked_cycles()
    columns["codes"][-7] = LOCK_CODE + offset
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["code"] and worst["code_offset"] == pytest.approx(offset)
    columns["codes"][-7] = LOCK_CODE + 0.49 * np.sign(offset)
    assert verdict(columns)[0]


@pytest.mark.parametrize("value, expected", [(4.9e-12, True), (5.1e-12, False), (-4.9e-12, True), (-5.1e-12, False)])
def test_lock_error_just_inside_and_outside_5_ps(value, expected):
    columns = locked_cycles()
    columns["errors_s"][-9] = value
    locked, checks, worst = verdict(columns)
    assert locked == expected and checks["error"] == expected
    assert worst["worst_error_ps"] == pytest.approx(value * 1e12)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_picks_the_worst_in_either_order(order):
    columns = locked_cycles()
    columns["errors_s"][-10:-8] = np.array([3e-12, -4e-12])[::order]
    columns["margins_s"][-10:-8] = np.array([7e-12, 9e-12])[::order]
    columns["codes"][-10:-8] = LOCK_CODE + np.array([0.3, -0.4])[::order]
    _, _, worst = verdict(columns)
    assert worst["worst_error_ps"] == pytest.approx(-4.0)
    assert worst["select_margin_ps"] == pytest.approx(7.0)
    assert worst["code_offset"] == pytest.approx(-0.4)


def test_lock_looks_only_at_the_window():
    columns = locked_cycles(30)
    columns["errors_s"][:10] = 40e-12
    columns["misses"][:10] = 1
    columns["gains"][:10] = 3
    assert verdict(columns)[0]


def test_lock_rejects_short_or_garbled_logs():
    with pytest.raises(MeasurementError):
        verdict(locked_cycles(10))
    columns = locked_cycles()
    columns["codes"][3] = np.nan
    with pytest.raises(MeasurementError):
        verdict(columns)
    columns = locked_cycles()
    columns["misses"][5] = 2
    with pytest.raises(MeasurementError):
        verdict(columns)
    columns = locked_cycles()
    columns["gains"] = columns["gains"][:-1]
    with pytest.raises(MeasurementError):
        verdict(columns)


@pytest.mark.parametrize("decision", [0, 1])
def test_lock_rejects_one_sided_decisions(decision):
    columns = locked_cycles()
    columns["decisions"][:] = decision
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["both_decisions"] and checks["error"]
    assert worst["early_decisions"] == 16 * decision


def test_lock_accepts_balanced_decisions():
    columns = locked_cycles()
    columns["decisions"] = np.array([1, 1, 0, 1, 0, 0, 0, 1, 1, 0] * 2)
    locked, checks, worst = verdict(columns)
    assert locked and checks["both_decisions"] and checks["decision_runs"]
    assert worst["early_decisions"] == 7 and worst["longest_run"] == 3


@pytest.mark.parametrize("decision", [0, 1])
def test_lock_allows_eight_equal_decisions_and_not_nine(decision):
    columns = locked_cycles()
    columns["decisions"] = np.full(20, 1 - decision)
    columns["decisions"][-12:-4] = decision
    locked, checks, worst = verdict(columns)
    assert locked and worst["longest_run"] == 8
    columns["decisions"][-13] = decision
    locked, checks, worst = verdict(columns)
    assert not locked and not checks["decision_runs"] and checks["both_decisions"] and worst["longest_run"] == 9


def test_lock_judges_decisions_only_in_the_window():
    columns = locked_cycles(30)
    columns["decisions"][:14] = 1
    assert verdict(columns)[0]
    columns["decisions"][14:] = 0
    assert not verdict(columns)[0]


@pytest.mark.parametrize("bad", [[2], [-1], [0.5], [np.nan], "short", "long"])
def test_lock_rejects_garbled_decisions(bad):
    columns = locked_cycles()
    if bad == "short":
        columns["decisions"] = columns["decisions"][:-1]
    elif bad == "long":
        columns["decisions"] = np.append(columns["decisions"], 1)
    else:
        columns["decisions"] = columns["decisions"].astype(float)
        columns["decisions"][7] = bad[0]
    with pytest.raises(MeasurementError):
        verdict(columns)


def test_lock_without_decisions_leaves_out_only_the_decision_checks():
    columns = locked_cycles()
    columns["decisions"] = None
    locked, checks, _ = verdict(columns)
    assert locked and "both_decisions" not in checks and "decision_runs" not in checks
    columns["errors_s"][-1] = 6e-12
    assert not verdict(columns)[0]


def test_lock_needs_the_decisions():
    columns = locked_cycles()
    with pytest.raises(TypeError):
        measure.lock_verdict(columns["errors_s"], columns["misses"], columns["margins_s"], columns["gains"],
                             columns["codes"], LOCK_CODE)


# return map

@pytest.mark.parametrize("ratio", [0.4, -0.3, -0.8])
def test_return_map_slope_of_a_geometric_sequence(ratio):
    settled = -2e-12
    errors = settled + -20e-12 * ratio ** np.arange(5)
    assert measure.return_map_slope(errors, settled) == pytest.approx(ratio, rel=1e-9)


def test_return_map_slope_is_taken_from_the_settled_error():
    # the same deviations about another settled error give the same ratio, about zero they do not
    errors = 3e-12 + -20e-12 * (-0.5) ** np.arange(4)
    assert measure.return_map_slope(errors, 3e-12) == pytest.approx(-0.5)
    assert measure.return_map_slope(errors, 0.0) != pytest.approx(-0.5, abs=0.05)


@pytest.mark.parametrize("errors, settled", [([-20e-12, 5e-12], 0.0), ([-20e-12, np.nan, 1e-12], 0.0),
                                             ([-20e-12, 5e-12, 1e-12], np.inf), ([1e-12, 1e-12, 1e-12], 1e-12),
                                             ([[-20e-12, 5e-12, 1e-12]], 0.0)])
def test_return_map_slope_rejects_short_or_garbled_input(errors, settled):
    with pytest.raises(MeasurementError):
        measure.return_map_slope(errors, settled)


def stepped_loop(gain, cycles=8, step=20e-12, ratio=-0.3):
    """Errors of a first-order loop after a phase step: the return map's ratio plus a correction of gain a cycle."""
    errors, error = [], -step
    for _ in range(cycles):
        errors.append(error)
        error = ratio * error - gain * error
    return np.array(errors)


def test_step_response_error_is_zero_for_the_same_run():
    errors = stepped_loop(0.4)
    assert measure.step_response_error_pct(errors, errors, 0.0, 0.0) == pytest.approx(0.0, abs=1e-9)


def test_step_response_error_of_a_known_change():
    reference = np.array([-10e-12, 0.0, -10e-12, 0.0])
    model = reference.copy()
    model[1] = 2e-12
    # changes: reference -10, +10, -10, +10 ps; model -10, +12, -12, +10 ps
    expected = 100 * np.sqrt((0 + 4 + 4 + 0) / 4) / 10
    assert measure.step_response_error_pct(reference, model, 0.0, 0.0) == pytest.approx(expected)


def test_step_response_error_of_a_doubled_loop_gain_passes_20_percent():
    reference = stepped_loop(0.4)
    doubled = stepped_loop(0.8)
    assert measure.step_response_error_pct(reference, doubled, 0.0, 0.0) > 20
    assert measure.step_response_error_pct(doubled, reference, 0.0, 0.0) > 20
    assert measure.step_response_error_pct(reference, stepped_loop(0.42), 0.0, 0.0) < 20


def test_step_response_error_takes_the_cycle_before_the_step():
    errors = stepped_loop(0.4)
    assert measure.step_response_error_pct(errors, errors, 0.0, 20e-12) > 20


@pytest.mark.parametrize("reference, model, before", [([-20e-12], [-20e-12], 0.0),
                                                      ([-20e-12, 1e-12], [-20e-12], 0.0),
                                                      ([-20e-12, np.nan], [-20e-12, 1e-12], 0.0),
                                                      ([-20e-12, 1e-12], [-20e-12, 1e-12], np.inf),
                                                      ([0.0, 0.0], [1e-12, 0.0], 0.0)])
def test_step_response_error_rejects_short_or_garbled_input(reference, model, before):
    with pytest.raises(MeasurementError):
        measure.step_response_error_pct(reference, model, before, 0.0)


def ring_and_edges(counts, period=4e-9, delay=30e-12):
    """A clock with counts[i] cycles in reference period i, each starting delay after the period's edge."""
    t = np.linspace(0, period * len(counts), 200001)
    v = np.zeros_like(t)
    for index, count in enumerate(counts):
        start = index * period + delay
        inside = (t >= start) & (t < start + period - 2 * delay)
        phase = (t[inside] - start) / ((period - 2 * delay) / count)
        v[inside] = (np.mod(phase, 1.0) < 0.5).astype(float)
    return t, v, period * np.arange(len(counts) + 1)


def test_cycle_counts_known_answer():
    t, v, edges = ring_and_edges([20, 20, 19, 21])
    assert measure.cycle_counts(t, v, 0.5, edges).tolist() == [20, 20, 19, 21]


def test_cycle_counts_catch_a_halved_ring():
    t, v, edges = ring_and_edges([10, 10])
    assert measure.cycle_counts(t, v, 0.5, edges).tolist() == [10, 10]


@pytest.mark.parametrize("edges", [[1e-9], [2e-9, 1e-9], [0.0, float("nan")], [-1e-9, 2e-9], [0.0, 1e-6]])
def test_cycle_counts_reject_bad_edges(edges):
    t, v, _ = ring_and_edges([20, 20])
    with pytest.raises(MeasurementError):
        measure.cycle_counts(t, v, 0.5, edges)


def test_cycle_counts_reject_a_garbled_waveform():
    t, v, edges = ring_and_edges([20, 20])
    with pytest.raises(MeasurementError):
        measure.cycle_counts(t, v[:-1], 0.5, edges)


# detector flip

@pytest.mark.parametrize("flip", [-2e-12, 3.5e-12])
def test_detector_flip_known_answer(flip):
    errors = np.array([-20, -6, -3, -2.5, -1.5, 0, 1, 3, 4, 6, 18]) * 1e-12
    decisions = (errors < flip).astype(int)
    threshold, wrong = measure.detector_flip(errors, decisions)
    below, above = errors[errors < flip].max(), errors[errors > flip].min()
    assert threshold == pytest.approx((below + above) / 2) and wrong == 0
    assert below < threshold < above
    # the order of the samples does not matter
    assert measure.detector_flip(errors[::-1], decisions[::-1])[0] == pytest.approx(threshold)


def test_detector_flip_keeps_its_sign_with_a_stray_decision():
    errors = np.array([-9, -7, -5, -4, -3, -1, 1, 2, 4, 6]) * 1e-12
    decisions = np.array([1, 1, 1, 1, 0, 1, 0, 0, 0, 0])
    threshold, wrong = measure.detector_flip(errors, decisions)
    assert wrong == 1 and -4e-12 < threshold < 1e-12


@pytest.mark.parametrize("decisions", [np.ones(6), np.zeros(6), np.array([0, 0, 0, 1, 1, 1])])
def test_detector_flip_rejects_one_sided_or_swapped_decisions(decisions):
    errors = np.array([-6, -4, -2, 2, 4, 6]) * 1e-12
    with pytest.raises(MeasurementError):
        measure.detector_flip(errors, decisions)


@pytest.mark.parametrize("errors, decisions", [([-1e-12, 1e-12], [1, 2]), ([-1e-12, np.nan], [1, 0]),
                                               ([-1e-12, 1e-12, 2e-12], [1, 0])])
def test_detector_flip_rejects_garbled_input(errors, decisions):
    with pytest.raises(MeasurementError):
        measure.detector_flip(errors, decisions)


# clocked output delay

def test_output_delays_known_answer_on_both_edges():
    t = np.linspace(0, 20e-9, 200001)
    clock = np.where((t % 4e-9) < 2e-9, 0.7, 0.0)
    clock[t < 1e-9] = 0.0
    output = np.zeros_like(t)
    output[(t > 4.030e-9) & (t < 8.030e-9)] = 0.7
    output[t > 16.030e-9] = 0.7
    delays = measure.output_delays(t, clock, output, 0.35, window=1e-9)
    assert delays == pytest.approx([30e-12] * 3, abs=0.2e-12)


def test_output_delays_reject_an_output_that_never_changes():
    t = np.linspace(0, 20e-9, 20001)
    clock = np.where((t % 4e-9) < 2e-9, 0.7, 0.0)
    with pytest.raises(MeasurementError):
        measure.output_delays(t, clock, np.zeros_like(t), 0.35, window=1e-9)
    with pytest.raises(MeasurementError):
        measure.output_delays(t, np.zeros_like(t), clock, 0.35, window=1e-9)


# select opening after the fb fall

def opening_waves(references, opened_before=40e-12, fall_before_opening=61e-12):
    t = np.arange(0, 2e-9, 0.5e-12)
    sel = np.zeros_like(t)
    fb = np.full_like(t, 0.7)
    for edge in references:
        opening = edge - opened_before
        sel[(t > opening) & (t < edge + 60e-12)] = 0.7
        # an extra select rise after the edge, as a glitch, must not count
        sel[(t > edge + 100e-12) & (t < edge + 110e-12)] = 0.7
        fall = opening - fall_before_opening
        fb[(t > fall) & (t < fall + 100e-12)] = 0.0
        fb[(t > fall - 200e-12) & (t < fall - 100e-12)] = 0.0
    return t, fb, sel


def test_opening_delays_known_answer_and_a_glitch_after_the_edge():
    t, fb, sel = opening_waves([0.6e-9, 1.4e-9])
    assert measure.opening_delays(t, fb, sel, 0.35, [0.6e-9, 1.4e-9], 200e-12) == pytest.approx([61e-12] * 2, abs=0.6e-12)
    t, fb, sel = opening_waves([0.6e-9], fall_before_opening=75e-12)
    assert measure.opening_delays(t, fb, sel, 0.35, [0.6e-9], 200e-12) == pytest.approx([75e-12], abs=0.6e-12)


def test_opening_delays_reject_a_missing_opening_fall_or_edge():
    t, fb, sel = opening_waves([0.6e-9])
    with pytest.raises(MeasurementError):
        measure.opening_delays(t, fb, sel, 0.35, [1.5e-9], 200e-12)
    with pytest.raises(MeasurementError):
        measure.opening_delays(t, np.full_like(t, 0.7), sel, 0.35, [0.6e-9], 200e-12)
    with pytest.raises(MeasurementError):
        measure.opening_delays(t, fb, sel, 0.35, [], 200e-12)


# window close

def window_waves(injections, sel_fall_after, selb_rise_after, fb_fall_after, opened_before=60e-12):
    """n1, fb, sel and selb around each injected falling n1, with 2 ps edges; each delay is from the injection."""
    t = np.arange(0, 3e-9, 0.25e-12)

    def step(at, rising):
        ramp = np.clip((t - at) / 2e-12 + 0.5, 0, 1)
        return ramp if rising else 1 - ramp

    n1, fb, sel, selb = (np.full_like(t, 0.7) for _ in range(4))
    sel[:] = 0.0
    for injection, sel_fall, selb_rise, fb_fall in zip(injections, sel_fall_after, selb_rise_after,
                                                       fb_fall_after):
        opened = injection - opened_before
        n1 = np.minimum(n1, 0.7 * np.maximum(step(injection, False), step(injection + fb_fall + 20e-12, True)))
        fb = np.minimum(fb, 0.7 * np.maximum(step(injection + fb_fall, False), step(injection + 150e-12, True)))
        sel = np.maximum(sel, 0.7 * np.minimum(step(opened, True), step(injection + sel_fall, False)))
        selb = np.minimum(selb, 0.7 * np.maximum(step(opened - 5e-12, False), step(injection + selb_rise, True)))
    return t, n1, fb, sel, selb


def test_close_margin_known_answer():
    t, n1, fb, sel, selb = window_waves([1e-9], [30e-12], [22e-12], [63e-12])
    margins = measure.close_margins(t, n1, fb, sel, selb, 0.35, [1e-9], 200e-12)
    assert margins == pytest.approx([33e-12], abs=0.1e-12)


def test_close_margin_takes_the_later_of_selb_and_sel():
    t, n1, fb, sel, selb = window_waves([1e-9], [30e-12], [45e-12], [63e-12])
    assert measure.close_margins(t, n1, fb, sel, selb, 0.35, [1e-9], 200e-12) == pytest.approx([18e-12], abs=0.1e-12)


def test_close_margin_is_negative_when_sel_falls_after_fb():
    t, n1, fb, sel, selb = window_waves([1e-9], [81e-12], [70e-12], [63e-12])
    assert measure.close_margins(t, n1, fb, sel, selb, 0.35, [1e-9], 200e-12) == pytest.approx([-18e-12], abs=0.1e-12)


def test_close_margin_worst_in_either_order():
    injections = [0.8e-9, 1.8e-9]
    for sel_falls in ([30e-12, 50e-12], [50e-12, 30e-12]):
        t, n1, fb, sel, selb = window_waves(injections, sel_falls, [20e-12, 20e-12], [63e-12, 63e-12])
        margins = measure.close_margins(t, n1, fb, sel, selb, 0.35, injections, 200e-12)
        assert np.min(margins) == pytest.approx(13e-12, abs=0.1e-12)
        assert np.max(margins) == pytest.approx(33e-12, abs=0.1e-12)


def test_close_margin_rejects_missing_and_garbled_waves():
    t, n1, fb, sel, selb = window_waves([1e-9], [30e-12], [22e-12], [63e-12])
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, sel, selb, 0.35, [], 200e-12)
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, sel, selb, 0.35, [1.1e-9], 200e-12)
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, np.full_like(t, 0.7), sel, selb, 0.35, [1e-9], 200e-12)
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, np.zeros_like(t), selb, 0.35, [1e-9], 200e-12)
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, sel, selb[:-1], 0.35, [1e-9], 200e-12)
    garbled = sel.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, garbled, selb, 0.35, [1e-9], 200e-12)


def test_close_margin_rejects_a_close_beyond_a_ring_period_or_before_the_injection():
    t, n1, fb, sel, selb = window_waves([1e-9], [260e-12], [250e-12], [63e-12])
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, sel, selb, 0.35, [1e-9], 200e-12)
    t, n1, fb, sel, selb = window_waves([1e-9], [-10e-12], [-20e-12], [63e-12])
    with pytest.raises(MeasurementError):
        measure.close_margins(t, n1, fb, sel, selb, 0.35, [1e-9], 200e-12)
