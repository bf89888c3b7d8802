# Model bench

The model bench (`python3 -m benches.model`, bench `model` in signoff/liemdll.toml) prints the three model rows of the specification at its corner: random jitter, relock after a 20 °C drift asleep, and the tracking bandwidth. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST for its ring runs and the noise budget, works in $SIGNOFF_DIR and exits non-zero when a simulation, a build or a measurement fails.

| figure | source | corners |
|---|---|---|
| jitter_rms_ps | model/noise_budget.py on the corner's netlist (doc/notes/noise-budget.md) | tt alone, the only corner the row judges |
| relock_cycles | the logic closed around the model, with the drift per degree from ring runs on the corner's netlist | every corner |
| bandwidth_mhz | the −3 dB frequency of the jitter transfer of the logic closed around the model (doc/notes/model-tracking-bandwidth.md), and the linearised loop beside it as bandwidth_linearised_mhz | every corner |

At ss and ff the bench says on stderr that the noise budget does not run and prints no jitter.

## Relock

**Extreme codes.** The band search keeps the slowest band that counts fast at code 112 and ends at its first fast code, so in each band the code rises with the target. For every band whose share of 3.0 to 5.0 GHz is not empty, the bench takes the top of that share (just below the band's trial frequency, or 5.0 GHz) and its bottom (just above the next slower band's trial frequency, or 3.0 GHz), 0.1 % inside the count's threshold, and keeps the highest and the lowest first fast code over all bands. This uses the committed tuning table of the corner (tests/cases/tuning_CORNER.csv, sign-off run of CI on 691168d) and the model's law between its points.

| corner | highest code | lowest code |
|---|---|---|
| tt | band 3 code 112, 4.551 GHz | band 3 code 53, 3.898 GHz |
| ss | band 1 code 112, 4.337 GHz | band 2 code 32, 3.263 GHz |
| ff | band 5 code 112, 4.533 GHz | band 6 code 61, 3.337 GHz |

**Drift.** At each of the two points the free-running tuning deck (sim/ring.py, bias, DAC, ring, refbuf and loads) runs at the corner temperature at the code and at the code + 8 (code − 8 above 119), and at the code 20 °C either way where the range allows (5 and 45 °C at tt, 105 °C at ss, -20 °C at ff), three cycles after two of settling. The code shift that a moved frequency stands for follows the power of the DAC current through the two runs at the corner temperature, f = f_a (u / u_a)^k, and divided by the 20 °C it is the drift per degree on that side. The drift of the point's band in a copy of the corner's include is replaced by the measured one, the other bands and every other figure (tuning table, filter, wake count, detector, select) staying as committed. Eight runs at tt and six at ss and ff, three at a time.

**Cases.** tests/rtl/liemdll_loop_tb.sv with `+relock_band=B +relock_highest=0|1` runs, for the point's band, a heating and a cooling case. Each computes in the model, at its start temperature, the target that ends the search at that band's extreme, takes N nearest to a 250 MHz reference (12 to 20) and the reference period for that target, calibrates from reset, locks, waits 200 cycles, goes into standby through the pin, moves the temperature by 20 °C (inward at ss and ff, as the logic bench), wakes, and prints for 400 cycles the integrator code, the DAC code that the ring sees through the filter, and whether the ring runs injected. The case checks that the search kept the band, no loss of lock, no calibration on the wake and lock at the end, and the model's checks; a failed check fails the bench. TIMING is programmed as in the logic bench: the corner's wake count, the worst drift of any band over 20 °C rounded up as the preset toward fast, and a first step no larger than that drift or 4 codes.

**Count.** model/relock.py reads the traces. The final code is the mean integrator code over the last 100 cycles. A cycle is inside when the ring runs injected and both the integrator code and the filtered DAC code lie within 2 codes of the final code, so the cycles with the ring asleep or stopped count as outside. relock_cycles is the last cycle outside, counted from the first reference edge after standby fell; a trace that is not inside over its last 100 cycles gives no count and fails the bench. The figure is the worst of the four cases.

## Tracking bandwidth

bandwidth_mhz is measured on the model with the logic, as doc/notes/model-tracking-bandwidth.md describes, at the three N of the highest linearised figure below. The linearised loop, printed as bandwidth_linearised_mhz, works as follows.

In tracking the integrator moves the tracking step, 2^-8 code, a decision and every decision counts. The code registered at an edge reaches the DAC at that edge (the modulator takes the code being registered), the filter (R C with the corner's spread, 16.0, 22.1 and 10.9 ns) moves the ring through the cycle, the framed edge at the next reference edge carries that cycle's mean frequency error, and the integrator takes the decision at the edge after. With the bang-bang detector linearised around Gaussian timing noise of σ, a mean decision of sqrt(2/π) e/σ for an edge error e, the loop is

c[k+2] = c[k+1] − a y[k],  a = 2^-8 · sqrt(2/π) / σ · T_ref · d ln f / d code,

where y[k] is the cycle mean of the filtered code: y = u + (x − u) τ (1 − p) / T for a cycle-held input u, a filter state x[k+1] = p x[k] + (1 − p) u[k] and p = exp(−T/τ). model/bandwidth.py evaluates the closed loop from the reference's frequency to the ring's, a F(z) / (z (z − 1) + a F(z)), on a logarithmic grid up to half the reference rate, refines the first −3 dB crossing by bisection, and fails on a loop that is unstable (a root of z (z − 1)(z − p) + a ((1 − g) z + g − p) on or outside the unit circle) or that does not fall to −3 dB.

σ is the noise budget's jitter_rms_ps: the fresh run at tt, and at ss and ff the recorded estimates in tests/cases/noise_budget.csv (0.837 and 1.823 ps, noise budget under `signoff sim` on 188f8b2, model estimate from the schematic). d ln f / d code comes from the model's tuning at the band search's band and code for N = 12 to 20 at 250 MHz, and the bench prints the highest bandwidth of the nine.

The linearisation leaves out the modulator's dither at the detector and the bang-bang loop's own limit cycle, and at 2^-8 code the bench's measured figure lies 14 % (tt), 21 % (ss) and 16 % (ff) below the highest linearised one.

## Results

Runs of `signoff sim signoff/liemdll.toml model --corner C` on the worktree with the wake change of doc/notes/model-relock.md, 2026-12-23. Jitter is a model estimate from the schematic with the BSIM-CMG default noise parameters, relock and bandwidth come from the model with the drift from schematic ring runs.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| jitter_rms_ps | 1.321 | not run | not run | 4, tt |
| drift at the highest code (codes per degree, cold / hot) | −0.192 / −0.195 | −0.455 / not run | not run / −0.021 | |
| drift at the lowest code (codes per degree, cold / hot) | +0.056 / +0.039 | −0.022 / not run | not run / +0.126 | |
| relock_cycles (worst case) | 21 (highest, both ways) | 39 (highest, cooled) | 12 (lowest, heated) | 16 |
| bandwidth_mhz, then linearised at 2^-6 code (worst N) | 9.848 (N = 16) | 9.265 (N = 16) | 7.913 (N = 12) | 5 |
| CPU minutes | 12.65 | 3.54 | 3.12 | 15 at tt, 6 at ss and ff |

The relock row fails at tt and ss and the bandwidth row at every corner (doc/notes/model-relock.md, doc/notes/model-tracking-bandwidth.md). The ss ring at band 1 code 112 drifts 9.1 codes over 20 °C, beyond the plan's 8-code budget, because its code slope near the top of the DAC is 0.10 % a code against about 0.3 % in the middle.

## Planted fault

tests/faults/bias_ctat_share.patch draws the CTAT share of the bias output with 2 fins where 5 are meant, so the DAC current follows the PTAT core. On a patched copy of the worktree, `signoff sim signoff/liemdll.toml model --corner ff` (schematic ring runs, model, 2026-12-23) measured the drift per degree at the highest code at +0.434 codes per degree against −0.021, and at the lowest at +0.398 against +0.126, and relock_cycles rose from 12 to 22, so the relock row at ff turns from met to missed. The ring also runs about 20 % slower at a code, which the committed tuning table does not follow. The [[fault]] entry names spec:relock. tt and ss were not run on the patched copy.
