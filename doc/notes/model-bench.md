# Model bench

The model bench (`python3 -m benches.model`, bench `model` in signoff/liemdll.toml) prints the three model rows of the specification at its corner: random jitter, relock after a 20 °C drift asleep, and the tracking bandwidth. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST for its ring runs and the noise budget, works in $SIGNOFF_DIR and exits non-zero when a simulation, a build or a measurement fails.

| figure | source | corners |
|---|---|---|
| jitter_rms_ps | model/noise_budget.py on the corner's netlist (doc/notes/noise-budget.md) | tt alone, the only corner the row judges |
| relock_cycles | the logic closed around the model, with the drift per degree from ring runs on the corner's netlist | every corner |
| bandwidth_mhz | the −3 dB frequency of the jitter transfer of the logic closed around the model (doc/notes/model-tracking-bandwidth.md), and the linearised loop beside it as bandwidth_linearised_mhz | every corner |

At ss and ff the bench says on stderr that the noise budget does not run and prints no jitter.

## Block runs

The bench first measures every block figure that the model takes at its corner, in its own run on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, by short runs of each block alone, two simulators at a time. It writes the tuning rows to tuning.csv and the include to liemdll_parameters.svh in its run folder, names its commit, command, date and folder in the include's second line, and runs the relock cases and the bandwidth on that include alone. Neither the committed includes nor the tuning tables in tests/cases are read on this path.

| figure | runs | include |
|---|---|---|
| tuning points | free-running ring deck of sim/ring.py (bias, DAC, ring, refbuf and loads) at codes 0 and 127 of every band, as the tuning bench runs them; at the trial code 88 in the bands whose estimate from their ends lies within 2.73 to 5.5 GHz; at the first fast code of each N of 12 to 20 unless its band has a run within 4 codes; at both extreme codes, 8 codes beside them and 20 °C away from them | PointUnits, PointFrequency, DriftHot, DriftCold |
| DAC law | DC sweep of bias and DAC alone over the 128 codes (benches/dac.py), the current into the pmos diode | DacUnits, the current at each code over the mean step |
| bypassed time constant | model/filter_step.py, bias and DAC alone, code 60 to 68 with relock high, read at 1 − 1/e; the slower of vn and vp | BypassTime |
| wake count | bias, DAC and filter alone with sleep falling and relock rising through 500 Ω at the 5.0 GHz lock code, after one standby cycle from the standby operating point; reference cycles until the cycle means of vn and vp stay within a quarter of their own code step of the woken operating point, as the standby bench judges them; the later of the two | WakeCycles |
| detector offset, clock to early, aperture, select margin | none yet: `detector_figures` in benches/model.py returns the figures of earlier runs that the Makefile held (the mismatch bench at the 5.0 GHz end and the divider bench) until the detector's own runs take their place | DetectorOffset, DetectorDelay, DetectorAperture, SelectMargin |

The filter's own time constant stays R C of the DAC netlist with the corner's spread. The ring runs that place the extreme codes and the lock codes are planned on a table of the band ends and trial-code runs, and where the points near the lock codes move an extreme, its drift runs again at the new code, once. The bench prints block_cpu_minutes, the CPU minutes of all these runs, beside cpu_minutes. The wake runs leave out the gates of the ring and the replica on vn and vp and the rest of the IP, which the standby bench's whole-IP wake holds, so the two counts can differ.

`make model-include CORNER=C MODEL_RUN=FOLDER` copies one corner's include and tuning.csv from a run folder into model/C/, and `make model-includes` copies the three from build/signoff/liemdll/spec/model/. Each refuses an include whose second line does not name a model bench run at its corner. The committed includes, for the logic bench and the model's lock bench, are still those that model/parameters.py made from tests/cases/tuning_CORNER.csv and the figures the Makefile held: with the tt include of the run below copied in, the logic bench at tt failed cold_start_n14 and new_divider, whose calibration ended at band 4 code 50, 3.5191 GHz for 3.5 GHz, 0.546 % above against 0.5 % (tests/test_logic_loop_bench.py, model, 2026-12-24). The run's table puts band 4 at 2.598 GHz at code 0 and 3.589 GHz at code 54, about 0.5 % a code between them, where the committed table's band ends alone gave about 0.43 %, so the calibration's step limit of 0.40 % a code is exceeded at tt as at ff (plan:code-gain). With the three includes copied, tests/test_model_lock.py at tt and the model bench's relock test at ff passed. The model's lock bench and the bench's --bandwidth-only and --relock-only read the tuning.csv beside an include where there is one, and tests/cases/tuning_CORNER.csv otherwise.

## Relock

**Extreme codes.** The band search keeps the slowest band that counts fast at code 88 and ends at its first fast code, so in each band the code rises with the target. For every band whose share of 3.0 to 5.0 GHz is not empty, the bench takes the top of that share (just below the band's trial frequency, or 5.0 GHz) and its bottom (just above the next slower band's trial frequency, or 3.0 GHz), 0.1 % inside the count's threshold, and keeps the highest and the lowest first fast code over all bands. This uses the run's own tuning table and DAC law and the model's law between its points. In the runs below:

| corner | highest code | lowest code |
|---|---|---|
| tt | band 3 code 88, 4.690 GHz | band 2 code 43, 4.699 GHz (code 48 on the band ends and trial-code runs alone) |
| ss | band 1 code 88, 4.955 GHz | band 2 code 22, 3.536 GHz (code 28 on the band ends and trial-code runs alone) |
| ff | band 5 code 88, 4.461 GHz | band 6 code 48, 3.213 GHz (code 50 on the band ends and trial-code runs alone) |

**Drift.** At each of the two points the free-running tuning deck (sim/ring.py, bias, DAC, ring, refbuf and loads) runs at the corner temperature at the code and at the code + 8 (code − 8 above 119), and at the code 20 °C either way where the range allows (5 and 45 °C at tt, 105 °C at ss, -20 °C at ff), three cycles after two of settling. The code shift that a moved frequency stands for follows the power of the DAC current through the two runs at the corner temperature, f = f_a (u / u_a)^k, and divided by the 20 °C it is the drift per degree on that side. The drift of the point's band in a copy of the run's include is replaced by the measured one, the other bands keeping the drift of the nearest band that the include holds. The runs are part of the block runs.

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

Runs of `signoff sim signoff/liemdll.toml model --corner C --out build/model_C`, 2026-12-24, one corner at a time with two simulators beside other work: tt on commit bf25c93, ss on 886451e and ff on bf25c93 (886451e differs only in how the include names its run folder). The block figures are from the schematic, relock and bandwidth from the model on the run's include, and the jitter is the noise budget's model estimate from the schematic with the BSIM-CMG default noise parameters. The detector offset, clock to early, aperture and select margin are still the figures of earlier runs. The earlier figures are from the sign-off run of .ci/run on commit 022ca75, on the committed includes. The ss include's header names 886451e with local changes, which were the run-folder naming of bf25c93 edited after the run had loaded its code, and the ff include's names bf25c93 with local changes, an edit of this note. These includes are not committed, as the block runs section says.

| figure | tt | ss | ff | earlier (tt, ss, ff) |
|---|---|---|---|---|
| wake count (cycles, vn and vp) | 6 (6, 6) | 8 (8, 5) | 5 (5, 5) | 6, 10, 5 (standby bench, whole IP) |
| bypassed time constant, vn and vp (ns) | 1.427, 0.877 | 2.596, 1.631 | 0.765, 0.449 | 1.953, 3.840, 1.015 (DAC before its diodes were widened) |
| DAC current at code 0 and 127 (µA) | 93.601, 211.904 | 81.811, 183.496 | 114.388, 259.237 | uniform law |
| DAC units at code 0, smallest and largest step (units) | 100.48, 0.987, 1.006 | 102.18, 0.973, 1.017 | 100.29, 0.990, 1.004 | 100, 1, 1 |
| tuning rows (ring runs at the corner and moved) | 39 | 36 | 35 | 26, 24, 24 (tuning bench on 4e64a0e) |
| drift at the highest code (codes per degree, cold / hot) | +0.02482 / +0.00193 | −0.16598 / not run | not run / +0.13494 | |
| drift at the lowest code (codes per degree, cold / hot) | +0.10651 / +0.08779 | +0.04465 / not run | not run / +0.17789 | |
| relock_cycles (worst case) | 11 (lowest, heated) | 22 (highest, cooled) | 18 (lowest, heated) | 17, 24, 18 |
| bandwidth_mhz (N), linearised | 1.554 (12), 1.450 | 2.909 (17), 3.864 | 1.432 (12), 1.774 | 1.564, 3.299, 1.256 |
| jitter_rms_ps | 2.135 | not run | not run | 2.135 |
| block_cpu_minutes | 15.55 | 11.24 | 12.08 | |
| cpu_minutes, whole bench | 31.61 | 13.11 | 14.27 | 12.85 at tt on 5da4f3d before this change |

At tt an earlier run on commit 854a8e1, which kept the drift runs at the planned code 48 when the lowest code moved to 43, took 10.95 block CPU minutes and 22.98 in all for the same relock, bandwidth and jitter. The second drift runs at tt cost four ring runs, and the machine's load raised the CPU time of the same simulations in the later run, so tt stands 0.55 CPU minutes over the 15 of the plan. The relock row fails at ss and ff (doc/notes/model-relock.md). The wake count at ss is 8 on bias, DAC and filter alone against 10 on the whole IP, where nbias is judged too and the rest of the IP loads vn and vp.

## Planted fault

tests/faults/bias_ctat_share.patch draws the CTAT share of the bias output with 2 fins where 5 are meant, so the DAC current follows the PTAT core. `signoff sim signoff/liemdll.toml model --corner ff` ran on a copy of commit bf25c93 with the patch applied (schematic block runs, model, 2026-12-24), and its include follows the slower bias.

| figure at ff | without the fault (bf25c93) | with the fault |
|---|---|---|
| DAC current at code 0 and 127 (µA) | 114.388, 259.237 | 80.224, 181.883 |
| band 0 at code 0 and 127 (GHz) | 5.5478, 9.6972 | 4.2261, 7.8415 |
| band 7 at code 0 (GHz) | 1.8391 | 1.3339 |
| highest and lowest code the search selects | band 5 code 88, band 6 code 48 | band 3 code 88, band 3 code 53 |
| drift at the highest and lowest code, hot (codes per degree) | +0.13494, +0.17789 | +0.45705, +0.39757 |
| wake count (cycles) | 5 | 6 |
| bypassed time constant (ns) | 0.765 | 0.801 |
| relock_cycles (worst case) | 18 (lowest, heated) | 23 (highest, heated) |
| bandwidth_mhz | 1.432 | 1.455 |
| block_cpu_minutes | 12.08 | 21.08 |

The slower ring left the first guesses of the band-end runs too high, and each such run ran again at the rate it showed, which with the longer periods took the block runs over 15 CPU minutes. The relock row misses at ff with and without the fault, so the [[fault]] entry, which names spec:relock, cannot tell the two apart until the row is met. tt and ss were not run on the patched copy. tests/test_model_blocks.py holds the include-writing function to a ring 20 % slower.
