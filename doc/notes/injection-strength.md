# Injection strength from the injected ring's return map

The noise budget shapes the ring's noise by the injection strength beta, the share of the error at an injected edge that the injection takes out (model/phase_noise.py, injection_gain). It took beta as 1 and the detector's share at the specification's 5 MHz ceiling on the tracking bandwidth. model/injection_runs.py now measures beta on the schematic, and the noise budget takes beta and the bandwidth as inputs.

## Definitions

The injected-edge error is the ring's own fb rising edge less the ref_g rising edge at each injection, as in the loop bench (negative when the ring is early). With u the phase correction that the injections have left on the ring, the model's injection is u[k] = u[k-1] - beta e[k], so the error left after an injection is (1 - beta) of the error before it, and the next error's deviation from the settled error is (1 - beta) times this one's. The return map's slope s is that ratio, read by the loop bench's least-squares fit (sim/measure.py, return_map_slope), so beta = 1 - s. A negative slope means the injection overshoots and beta exceeds 1. The injection is stable for 0 < beta < 2, and the noise budget refuses a beta outside that range.

## Runs

The deck is that of the detector bench (sim/detector.py): the ring with every load of its nodes, the retime block opening the window, the reference path from a source of 20 ps edges through 1 kohm, the detector and its logic load, and the starving gates held by sources behind the DAC's 20 kohm and 0.8 pF output filter. It now takes trains of reference and tc pulses. The reference has a rising edge every 4 ns, the first at the free ring's test edge, and tc frames each injection where the ring's own edge is expected, so tc, which comes from the divider in the IP, comes from a source here. The DAC code is held with no logic. A fractional code is the straight line between the gate voltages of the two whole codes about it, from their DC operating points, as the filtered dither of the modulator gives.

The band and the first code at or above 5.0 GHz come from the calibration rule on free-running runs of the same deck. Each run has nine injections, and from the sixth on the reference comes 20 ps later, the loop bench's check step. A run without the step at the same code runs beside it. The error of the run without the step still rose by about 1 ps an injection over the last four injections at tt, a slow settling whose cause was not found, so the step's response is the stepped run's error less the other run's, injection by injection. The first deviation must be the step itself within 2 ps, and the runs must agree to 0.2 ps before it. The code moves by the free ring's step a code from the first pair, then by the secant through the two pairs nearest zero error, until the run without the step averages within 2 ps of zero over the four injections of the map, at most three pairs.

## Results

`model.injection_runs.measure` at tt under `signoff sim` (a local edit of the model bench, not committed, schematic, 2026-12-24):

| code | error without the step over the map's injections (ps) | deviation after the step (ps) | slope |
|---|---|---|---|
| 58.000 | +7.25 +8.39 +8.73 +9.52 | -19.95 +8.60 -10.08 +6.18 | -0.56 (not at lock) |
| 58.558 | +2.15 +3.24 +3.86 +4.51 | -20.01 +6.35 -4.67 +2.48 | -0.36 (not at lock) |
| 58.938 | -1.72 -0.67 +0.10 +0.78 | -20.01 +5.12 -2.83 +1.29 | **-0.277** |

The slopes of the first two rows are read from the printed errors, to two decimals. The module prints only the pair at lock.

At the lock code 58.938 of band 2 the error without the step averages -0.38 ps, and the slope is -0.277, so beta = 1.277. The loop bench's slope at tt is -0.280 (sign-off run of commit 022ca75), in its closed loop with the integrator at the tracking gain, and the two agree to 0.003. The slope steepens as the ring comes late, as doc/notes/loop-period-two-instability.md found. The measurement took 14.78 CPU minutes at tt (six injected runs of about 2 CPU minutes each and the free-running runs), against an aim of about 4.

At the other corners, with one simulator a corner (the same local edit, schematic, 2026-12-24):

| corner | band, lock code | error without the step (ps) | deviation after the step (ps) | slope, beta | loop bench slope | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 2, 58.938 | -0.38 mean, rising 2.50 | -20.01 +5.12 -2.83 +1.29 | -0.277, 1.277 | -0.280 | 14.78 |
| ss | 0, 25.807 | -1.02 mean, rising 1.79 | -19.96 +6.97 -4.68 +2.39 | -0.390, 1.390 | -0.474 | 7.24 |
| ff | 4, first pair at 85.000 only | +17.76 to +21.18, not at lock | none | none | -0.163 | |

At ss the first pair at code 26 came -2.91 ps on average without the step, with a slope of -0.35, and the second pair at 25.807 met the lock test. The ss slope is 0.084 less steep than the loop bench's, which is read in the closed loop about the mean error in lock, where the code and the dither move. At ff the ring held at the free ring's 5.0 GHz code came 17 to 21 ps late, and the stepped run counted 19 ring cycles in its last reference period, so the measurement stopped there. The search now goes on from the run without the step when the stepped run cannot be read away from lock, but ff has not been run again with it.

## Noise budget

`model.noise_budget.analyse` at tt under `signoff sim` (the same local edit, schematic, 2026-12-24, 12.15 CPU minutes) shaped three ways from one set of runs. The bandwidth of 1.564 MHz is the model bench's figure at tt in the sign-off run of commit 022ca75 (model), not measured again here.

| figure (ps rms) | beta 1, 5 MHz | beta 1.277, 5 MHz | beta 1.277, 1.564 MHz |
|---|---|---|---|
| ring thermal | 0.501 | 0.484 | 0.484 |
| ring flicker | 0.040 | 0.026 | 0.026 |
| bias and DAC | 2.072 | 1.173 | 1.173 |
| reference path | 0.092 | 0.116 | 0.116 |
| mux | 0.050 | 0.063 | 0.063 |
| detector | 0.009 | 0.009 | 0.004 |
| total (jitter_rms_ps) | 2.135 | 1.276 | **1.276** |

The first column repeats the sign-off run's 2.135 ps. The measured beta takes the bias and DAC's share from 2.072 to 1.173 ps. That share is slow rate noise, and a ring whose rate is off by a fraction d settles with the injected-edge error e = d N T / beta and moves on average (2 - beta) e / 2 from the reference over a reference period, so its share scales by (2 - beta) / (2 beta) against 1/2 at beta = 1, a factor of 0.566 at 1.277, which is the ratio found. The overshoot passes more of the injected edge's own noise near half the reference rate, so the reference path and the mux rise by 26 %. The lower bandwidth halves the detector's share, which does not move the total at the third decimal.

## Not done

The measurement misses its aim of about 4 CPU minutes a corner. The stepped run repeats the five injections before the step that the run without it has already made, and a stepped run restarted from that run's state, as the detector bench restarts its window runs, would save about half of each stepped run. The band and code could come from the noise budget's operating point instead of the free-running search. The cause of the slow rise of the error at a held code is not found.
