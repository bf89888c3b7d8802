import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sim import spice
from sim.detector import (CLEAR_SKEW, FAST_TARGET, METASTABLE_LIMIT, NOMINAL_SPAN, NOMINAL_STEPS, OWN_EDGE,
                          RING_RELEASE, Bench, bias_deck, bias_values)
from sim.measure import MeasurementError, crossings, select_delays, stage_pair_delay

SIMULATORS = 2
# The aperture is the width in pin skew about the flip within which early settles more than APERTURE_EXCESS
# later than it does CLEAR_SKEW from the flip on the same side. A noiseless run still decides the right way
# inside it, so the figure marks where the decision rests on a small imbalance, and the model draws the
# decisions there at random.
APERTURE_EXCESS = 10e-12
# Each side is searched from the end of the flip's bracket where the nominal search found the other decision,
# out to CLEAR_SKEW beyond the flip, in geometric steps that place each edge to about 0.1 % of its distance.
APERTURE_INNER = 1e-15
APERTURE_STEPS = 12
FIGURES = ("detector_offset_ps", "detector_delay_ps", "detector_aperture_ps", "select_margin_ps")
# a preset that the decision must overturn on each side of the flip
SIDES = {"early": (-1, "late"), "late": (+1, "early")}


def edge_distance(inside_at, inner, outer, steps=APERTURE_STEPS):
    """Distance from an anchor inside the aperture to its edge on one side, by geometric bisection.

    inside_at(distance) gives whether a run at that distance from the anchor lies inside the aperture, and its
    pin skew. outer must lie outside. inner is simulated only when no step has shown a distance inside; if it
    lies outside too, the edge is nearer the anchor than inner and the result is a bound. Returns the distance,
    the pin skew there (between those of the bracket's runs), the pin skews' span over the last bracket and
    whether it is a bound."""
    if not 0 < inner < outer or steps < 1:
        raise ValueError("need 0 < inner < outer and at least one step")
    pins = {}

    def inside(distance):
        found, pin = inside_at(distance)
        if not math.isfinite(pin):
            raise MeasurementError(f"no pin skew at {distance * 1e12:.4f} ps from the anchor")
        pins[distance] = pin
        return found

    if inside(outer):
        raise MeasurementError(f"{outer * 1e12:.2f} ps from the anchor lies inside the aperture")
    low, high = inner, outer
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if inside(middle):
            low = middle
        else:
            high = middle
    if low not in pins and not inside(low):
        return low, pins[low], abs(pins[high] - pins[low]), True
    edge = math.sqrt(low * high)
    span = abs(pins[high] - pins[low])
    return edge, pins[low] + (pins[high] - pins[low]) * (edge - low) / (high - low), span, False


def inside_aperture(side, result, threshold):
    """Whether a run with the latch preset against the side's decision lies inside the aperture: a decision of
    the other side, or one of this side that moved early later than the threshold after the clock."""
    if result["early"] != (side == "early"):
        return True
    delay = result["resolve_time"]
    if delay is None or not math.isfinite(delay):
        raise MeasurementError(f"early did not move for a decision on the {side} side")
    return delay > threshold


def aperture_width(early_pin, late_pin):
    """Width of the aperture from the pin skews at its edges, the early side's below the late side's."""
    if not (math.isfinite(early_pin) and math.isfinite(late_pin)):
        raise MeasurementError("an aperture edge is not finite")
    if not early_pin < late_pin:
        raise MeasurementError(f"the early side's edge at {early_pin * 1e12:+.4f} ps does not lie below the late "
                               f"side's at {late_pin * 1e12:+.4f} ps")
    return late_pin - early_pin


def free_pair_delay(waves, vdd, own_edge=OWN_EDGE):
    """Two stage delays of the free ring, rising n1 to the next rising fb, over the cycles from the own edge on."""
    try:
        t, n1, fb = waves["time"], waves["v(n1)"], waves["v(fb)"]
    except KeyError as error:
        raise MeasurementError(f"waveform lacks {error}") from error
    falls = crossings(t, n1, vdd / 2, "fall")
    falls = falls[falls > RING_RELEASE]
    if falls.size < own_edge:
        raise MeasurementError(f"the free ring's n1 fell only {falls.size} times")
    n1_rises = crossings(t, n1, vdd / 2, "rise")
    return stage_pair_delay(n1_rises[n1_rises > falls[own_edge - 1]], crossings(t, fb, vdd / 2, "rise"), [])


def select_margin(pair, n1_rise, sel_rise):
    """Two stage delays less the delay from the rising n1 that sets the select to the rising sel."""
    if n1_rise is None or not math.isfinite(pair) or pair <= 0:
        raise MeasurementError("the select margin needs a positive stage pair delay and the setting n1 edge")
    return pair - select_delays(np.array([n1_rise]), np.array([sel_rise]))


class DetectorRuns(Bench):
    """The mismatch bench's runs at the 5.0 GHz end without mismatch, and the aperture search, logging through a
    callable."""

    def __init__(self, corner, folder, log, slots=None):
        super().__init__(corner, None, slots, folder)
        self.write = log

    def note(self, text):
        with self.lock:
            self.write(text)

    def count(self, stage, seconds):
        with self.lock:
            runs, total = self.profile.get(stage, (0, 0.0))
            self.profile[stage] = (runs + 1, total + seconds)

    def bias(self, code):
        """As the bench's, with its CPU time counted."""
        def measure():
            with self.slots:
                log, seconds = spice.run_counted(bias_deck(self.corner, code), f"bias_{code}", self.folder / "bias")
            self.count("bias", seconds)
            return bias_values(log, self.corner.vdd)
        return self.cached(self.biases, code, measure)

    def cpu_minutes(self):
        with self.lock:
            return sum(seconds for _, seconds in self.profile.values()) / 60

    def free_pair(self, end):
        waves = spice.read_wrdata(self.folder / f"{end.name}_free" / "waves.txt")
        return free_pair_delay(waves, self.corner.vdd)

    def side(self, end, flip, side):
        """Clock to early CLEAR_SKEW from the flip on one side, and the pin skew at the aperture's edge there."""
        sign, preset = SIDES[side]
        folder = self.folder / f"aperture_{side}"
        restart = self.preset_start(end, preset)
        anchor = flip["skew"] - sign * flip["resolution"] / 2
        outer = CLEAR_SKEW + flip["resolution"] / 2

        def run(distance):
            return self.run(end, anchor + sign * distance, folder, settle=METASTABLE_LIMIT, preset=preset,
                            restart=restart)

        far = run(outer)
        if far["early"] != (side == "early") or far["resolve_time"] is None:
            raise MeasurementError(f"the decision {CLEAR_SKEW * 1e12:g} ps on the {side} side of the flip did not "
                                   "overturn the preset")
        threshold = far["resolve_time"] + APERTURE_EXCESS

        def inside_at(distance):
            result = far if distance == outer else run(distance)
            return inside_aperture(side, result, threshold), result["pin_skew"]

        distance, pin, span, bound = edge_distance(inside_at, APERTURE_INNER, outer)
        self.note(f"{side} side: early {'rose' if side == 'early' else 'fell'} "
                  f"{far['resolve_time'] * 1e12:.2f} ps after the clock {CLEAR_SKEW * 1e12:g} ps from the flip, and "
                  f"more than {threshold * 1e12:.2f} ps after it from source skew "
                  f"{(anchor + sign * distance) * 1e12:+.4f} ps toward the flip (pin skew {pin * 1e12:+.4f} ps)"
                  + (", a bound" if bound else ""))
        return {"delay": far["resolve_time"], "pin": pin, "span": span, "bound": bound}

    def figures(self, pool):
        end = self.operating_point("fast", FAST_TARGET)
        starts = [pool.submit(self.preset_start, end, preset) for _, preset in SIDES.values()]
        flip = self.flip(end, NOMINAL_SPAN, NOMINAL_STEPS, "fast_nominal")
        for start in starts:
            start.result()
        sides = dict(zip(SIDES, pool.map(lambda side: self.side(end, flip, side), SIDES)))
        pair = self.free_pair(end)
        margin = select_margin(pair, flip["n1_rise"], flip["window"][1])
        self.note(f"5.0 GHz end: band {end.band} code {end.code} at {end.frequency / 1e9:.4f} GHz, flip at source "
                  f"skew {flip['skew'] * 1e12:+.4f} ps, pin skew {flip['pin_skew'] * 1e12:+.4f} ps, phase step "
                  f"{flip['offset'] * 1e12:+.4f} ps, bracket {flip['resolution'] * 1e12:.4f} ps")
        self.note(f"select: free ring n1 to fb {pair * 1e12:.2f} ps, rising n1 to rising sel "
                  f"{(flip['window'][1] - flip['n1_rise']) * 1e12:.2f} ps at the flip")
        aperture = aperture_width(sides["early"]["pin"], sides["late"]["pin"])
        spread = sum(found["span"] for found in sides.values()) / 2
        self.note(f"aperture {aperture * 1e12:.6f} ps within {spread * 1e12:.6f} ps, half the pin skews' spans over "
                  "the edges' last brackets")
        bound = any(found["bound"] for found in sides.values())
        if bound:
            self.note(f"the aperture is a bound, since an edge lies within {APERTURE_INNER * 1e12:g} ps of the "
                      "other end of the flip's bracket")
        # The phase step is positive when the injection pulls the ring earlier, so the loop locks with the ring's
        # own edge behind the reference, which is the model's ring edge less reference at the flip.
        return {
            "detector_offset_ps": flip["offset"] * 1e12,
            "detector_delay_ps": sides["early"]["delay"] * 1e12,
            "detector_aperture_ps": aperture * 1e12,
            "select_margin_ps": margin * 1e12,
            "aperture_bound": bound,
        }


def measure(corner, folder, log):
    """Detector offset, clock to early, aperture and select margin at the 5.0 GHz end, in ps, from short runs of the
    ring, the reference path, the retime and the detector at the corner, with the simulators' CPU minutes and
    whether the aperture is a bound."""
    runs = DetectorRuns(corner, folder, log)
    with ThreadPoolExecutor(SIMULATORS) as pool:
        figures = runs.figures(pool)
    for stage, (count, seconds) in runs.profile.items():
        log(f"detector runs, {stage}: {count} runs, {seconds / 60:.2f} CPU minutes")
    figures["cpu_minutes"] = runs.cpu_minutes()
    for name in FIGURES + ("cpu_minutes",):
        log(f"detector runs: {name} = {figures[name]:.6g}")
    return figures


def main():
    corner = spice.corner_from_environment()
    figures = measure(corner, corner.workdir / "detector_runs",
                      lambda text: print(text, file=sys.stderr, flush=True))
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6f}" if name == "detector_aperture_ps" else f"{name} = {figures[name]:.4f}")
    if figures["aperture_bound"]:
        print("detector runs: detector_aperture_ps is a bound", file=sys.stderr)
    print(f"cpu_minutes = {figures['cpu_minutes']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasurementError, ValueError) as error:
        print(f"detector runs failed: {error}", file=sys.stderr)
        sys.exit(1)
