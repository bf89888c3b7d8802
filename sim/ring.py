from pathlib import Path

import numpy as np

from sim import measure, spice

# The plan's band rule tries every band at this code and keeps the slowest above the target. At 96 the ss ring
# kept band 1 and locked at 5.0 GHz near code 93, where a code moves it only 0.15 %; below 88 the ff ring takes
# band 3, where a code moves it 0.53 %, too coarse for the calibration (doc/notes/band-rule.md).
BAND_TRIAL_CODE = 88

OUTPUT_LOAD = 20e-15
SETTLE_CYCLES = 2
DEFAULT_GUESS = 2.0e9
SOURCE_OHMS = 500
RELEASE = 10e-12
RELEASE_EDGE = 20e-12


def bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def level_sources(prefix, value, width):
    return "\n".join(f"V{prefix}{width - 1 - i} {prefix}{width - 1 - i} vss {{{bit}*vdd}}"
                     for i, bit in enumerate(bits(value, width)))


def reference_pin(reference):
    """The reference into refbuf through a source resistance, held low or a clock (period, edge)."""
    if reference is None:
        return "Vref_drive ref_drive vss 0"
    period, edge = reference
    return (f"Vref_drive ref_drive vss PULSE(0 {{vdd}} {period / 4:.6e} {edge:.6e} {edge:.6e} "
            f"{period / 2 - edge:.6e} {period:.6e})")


def deck(corner, band, code, temperature=None, stop=5e-9, step=1e-12, reference=None):
    temperature_line = f".temp {temperature}" if temperature is not None else ""
    return f"""free-running ring at band {band} code {code}
{spice.header_lines(corner)}{temperature_line}
.include {spice.circuit('ring')}

* supplies, split so that the core current is seen alone
Vvss vss 0 0
Vdd_core vdd_core vss {{vdd}}
Vdd_out vdd_out vss {{vdd}}
Vdd_load vdd_load vss {{vdd}}

* static controls; the ring's own sleep holds n2 and fb low in the operating point and falls to start it,
* which leaves the floating plates of the off band loads where a running ring keeps them
{level_sources('code', code, 7)}
{level_sources('band', band, 3)}
Vsleep sleep vss 0
Vrelock relock vss 0
Vsel sel vss 0
Vselb selb vss {{vdd}}
Vring_sleep ring_sleep_drive vss PWL(0 {{vdd}} {RELEASE:.3e} {{vdd}} {RELEASE + RELEASE_EDGE:.3e} 0)
Rring_sleep ring_sleep_drive ring_sleep {SOURCE_OHMS}
{reference_pin(reference)}
Rref_drive ref_drive ref {SOURCE_OHMS}

* bias, DAC, reference buffer and ring
Xbias vdd_core vss sleep nbias bias
Xidac vdd_core vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp idac
Xrefbuf vdd_load vss vn vp ring_sleep relock ref ref_r ref_g refbuf
Xband_ref vss ref_g band2 band1 band0 band_bank
Xring vdd_core vss ref_g sel selb vn vp band2 band1 band0 ring_sleep n1 n2 fb ring

* loads of the ring nodes and of both mux pins as in the top, retime and prescaler held in reset
Xretime vdd_load vss n1 vss ref_r vss vdd_load retime_sel retime_selb retime_miss retime
Xclkbuf vdd_load vss vss n2 clk clkbuf
Xprescaler vdd_load vss clk vss vdd_load prescaler_out prescaler
Xoutbuf vdd_out vss n2 out outbuf
Cout out vss {OUTPUT_LOAD:.6e}
Xpd_data vdd_load vss fb pd_data pdbuf
Xpd_clock vdd_load vss ref_g pd_clock pdbuf

* wire loads
Cnbias nbias vss {{wire_cap*cap_factor}}
Cvn vn vss {{wire_cap*cap_factor}}
Cvp vp vss {{wire_cap*cap_factor}}
Cref ref vss {{wire_cap*cap_factor}}
Cref_r ref_r vss {{wire_cap*cap_factor}}
Cref_g ref_g vss {{wire_cap*cap_factor}}
Cn1 n1 vss {{wire_cap*cap_factor}}
Cn2 n2 vss {{wire_cap*cap_factor}}
Cfb fb vss {{wire_cap*cap_factor}}
Cclk clk vss {{wire_cap*cap_factor}}
Cpd_data pd_data vss {{wire_cap*cap_factor}}
Cpd_clock pd_clock vss {{wire_cap*cap_factor}}

* abstol at 0.1 nA halves the Newton iterations and moves the frequency by under 20 ppm. rshunt (70 pA at vdd)
* lets the operating point settle the floating nodes of the dynamic retime gates.
.options method=trap abstol=1e-10 rshunt=1e10
.tran {step:.3e} {stop:.6e} 0 {step:.3e}
.control
run
wrdata ring.txt v(n2) v(out) v(vn) v(vp) i(vdd_core) i(vdd_out) v(ref_g) v(fb) v(n1)
.endc
.end
"""


# A 2 ps step moved a 3.24 GHz ring's period by 15 ppm against 1 ps, at half the CPU (ff, band 4, code 8).
FREE_STEP = 2e-12


def free_running(corner, band, code, temperature=None, cycles=3, guess=DEFAULT_GUESS, folder=None, step=FREE_STEP):
    """Run the ring free at one band and code; frequencies in Hz, duty as a fraction, currents in A."""
    name = f"ring_b{band}_c{code}" + ("" if temperature is None else f"_t{temperature:g}")
    folder = Path(folder or corner.workdir) / name
    stop = (SETTLE_CYCLES + cycles + 1.5) / guess
    spice.run(deck(corner, band, code, temperature, stop, step), "ring", folder)
    return analyse(spice.read_wrdata(folder / "ring.txt"), corner.vdd, cycles)


def analyse(waves, vdd, cycles):
    t = waves["time"]
    level = vdd / 2
    rises = measure.crossings(t, waves["v(n2)"], level, "rise")
    if rises.size < SETTLE_CYCLES + cycles + 1:
        raise measure.MeasurementError(f"ring made only {rises.size} rising edges")
    start = rises[SETTLE_CYCLES]
    window = rises[SETTLE_CYCLES:SETTLE_CYCLES + cycles + 1]
    stop = window[-1]
    frequency = (window.size - 1) / (stop - window[0])
    duties = measure.duty_cycles(t, waves["v(out)"], level, start=start)
    inside = (t >= start) & (t <= stop)
    return {
        "frequency": frequency,
        "cycles": window.size - 1,
        "duty_min": float(duties.min()),
        "duty_max": float(duties.max()),
        "duty": float(duties.mean()),
        "vn": float(np.mean(waves["v(vn)"][inside])),
        "vp": float(np.mean(waves["v(vp)"][inside])),
        "core_current": measure.average_power(t, waves["i(vdd_core)"], 1.0, start, stop),
        "outbuf_current": measure.average_power(t, waves["i(vdd_out)"], 1.0, start, stop),
    }


def rising_slopes(t, v, vdd, start=0.0):
    """20 to 80 % slope of every whole rising edge that starts after start, in V/s.

    An edge runs from the last upward 20 % crossing before an upward 80 % crossing; an edge that turns back
    before 80 % is no edge."""
    low = measure.crossings(t, v, 0.2 * vdd, "rise")
    high = measure.crossings(t, v, 0.8 * vdd, "rise")
    slopes = []
    previous = -np.inf
    for top in high:
        before = low[low < top]
        if before.size and before[-1] >= start and before[-1] > previous:
            slopes.append(0.6 * vdd / (top - before[-1]))
        previous = top
    if not slopes:
        raise measure.MeasurementError("no rising edge from 20 to 80 % of vdd")
    return np.array(slopes)
