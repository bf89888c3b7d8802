# The two-run form of the loop bench

The whole loop on transistors took 69.7 CPU minutes at tt, 54.8 at ss and over 90 at ff, and a landing CI of `.ci/run` with it did not finish within two hours. The loop bench now runs the two runs that the specification lets serve in place of one past 30 minutes a corner: a settling run on a behavioural ring, DAC filter, divider and detector fitted at the corner, and ten reference cycles on transistors started in lock. The whole transistor run stays as `make loop-full`.

## Ten cycles from the calibrated code were not in lock

The first form of the transistor run started at the calibrated code (91.173 at tt) with the filter preset from the calibration runs and the integrator live at the tracking gain (`signoff sim signoff/liemdll.toml loop --corner tt`, schematic). Its injected-edge errors were -76.95, -41.11, -33.50, -25.94, -22.26, -17.90, -13.79, -13.40, -11.82 and -7.95 ps, so the run was judged not locked.

The filter preset is forced on vn and vp at the start, but the ring is held for the first reference cycles, and while it is held the filter nodes move back towards the static values that the DAC sets. At the first injection vn was 3.1 mV above the preset (0.3837 V against 0.3806 V), and it then returned towards the running value of 0.381 V with a time constant of about five reference cycles, with the frozen calibration run at code 92 showing the same decay (-85.9 ps at its first injection, -10.1 ps at cycle 15, -5.8 ps at cycle 30). The ring's period moves by about 14 ps at the injected edge for each millivolt on vn at tt.

The transistor run now holds the integrator for 24 injected cycles at the calibrated code and then runs the ten cycles with the integrator live. Held for 20 cycles at tt, the last held errors were -2.84, -3.15 ps and so on, within 2 ps of the settled error, but at ff they still moved between -1.46 and -5.44 ps with the dithered DAC code, hence 24. The held operating point and this settling are bench matters. In the product the same drift follows every wake from standby, and the standby bench's wake count includes it (doc/notes/standby-wake.md).

## The check step rings

The correction of known sign comes from a reference 20 ps later at one cycle. Put at the first of the ten, it gave -21.31 ps there and then +2.39 and -5.01 ps at tt (-23.87, +4.28, -5.49 ps at ff), so the third cycle failed the 5 ps lock check, although the cycles after it stayed between -2.8 and -0.2 ps. The injected ring takes two cycles to forget a phase step (doc/notes/loop-period-two-instability.md). The first eight of the ten are now judged in lock, the step comes at the ninth, and its decision shows in the code at the tenth. Read again over those cycles, the tt run (held for 20 cycles, transistor cycles only, from the calibration of `signoff sim signoff/liemdll.toml loop --corner tt`) was in lock with a worst error of -2.96 ps, the step read -21.23 ps, early, and lowered the code, every cycle held 20 output edges, and the spur over the eight cycles was -28.78 dBc.

## Calibration pair

The two calibration runs now start together, 2 and 4 codes above the free ring's estimate of the lock code, since the injected ring locked 1.3 to 1.9 codes above that estimate at every corner. Where the lower run reads less than 2 ps early, the half-code second trial of the earlier scheme follows it. At ss the lower run at code 112 read -1.73 ps, less than 2 ps early, which the first form of the pair took for a failed trial and followed with a third run. A run that the select did not time measures its error on either side of lock, so only the upper run must now be early, and ss calibrates from the pair (111.388, where the earlier three-run calibration gave 111.034).

## One trial, the return map and the fitted settling run

The calibration pair cost two thirds of the bench's CPU time, and the transistor run started at the pair's code, so the half-code check of its eight cycles at the tracking gain could not fail. The two-run form now runs one held trial two codes above the free ring's estimate (moved up four codes while the select times it, at most three times) and predicts the lock code from its error with the free ring's code gain. The transistor run starts at that prediction with the trial's settled filter nodes, shifted by the free ring's change between the two codes. Both runs are read over the same injected cycles 17 to 20, so that what is left of the filter's settling is common to both, and the line through the two readings gives the calibrated lock code and the injected ring's code gain. The eight cycles in lock are judged against that code, so a prediction more than half a code off fails the lock check.

After the read cycles the reference moves 20 ps later and the integrator stays held for six more cycles. The bench fits the ratio of successive deviations from the read error over those six cycles (sim/measure.py return_map_slope) and prints it as return_map_slope. It is not a locked row, and the log says whether it lies within ±0.5.

The settling run's blocks now come from the same bench run. The detector's flip is the error that the fewest decisions of the held cycles of both runs contradict (the first two cycles after the restart left out), the select delay is half a ring period less the select margin and the error of each held cycle, the clock-to-early delay is the median delay of the early output's changes after ref_g, and the bypassed filter's time constant comes from a code step of the bias and DAC with relock high (model/filter_step.py), the slower of vn and vp. The behavioural detector takes the flip as an offset of its ring's phase, and the bridges' own 7 ps are taken off both delays. tests/test_logic_loop.py runs the behavioural loop from its lock code twice, with the offset at 0 and at -4 ps, and checks that the error where it settles moves by -4 ps.

Lock in both runs also needs both detector decisions over the judged cycles and no run of more than eight equal ones.

| figure, `signoff sim ... loop --corner tt`, commit 641a9e3 | value |
|---|---|
| trial at code 93, error of cycles 17 to 20 | -13.74 ps |
| predicted lock code, transistor run's code | 91.420 |
| error of the held cycles 17 to 20 at 91.420 | -3.56 ps |
| calibrated lock code, code gain | 90.867, 0.161 % a code |
| return_map_slope | -0.207 |
| detector flip, contradicting decisions of 44 held cycles | -1.05 ps, 0 |
| select delay, clock to early, bypassed time constant | 57.88 ps, 45.51 ps, 1.953 ns |
| eight cycles in lock: worst error, early decisions, code less the calibrated code | -3.52 ps, 7 of 8, +0.555 |
| settling run (model): locked, worst error, code offset, settle cycles | 1, -1.56 ps, +0.219, 15 |
| locked | 0 |

At tt the run failed the code check alone, by 0.055 code. The free ring gains 0.217 % a code and the injected ring near lock 0.161 %, so the prediction from the trial's -13.74 ps fell 0.55 code short of the line's zero crossing. The calibration pair of the run before put its lock code at 91.141 from trials at 92 and 94, where the injected ring gained 0.177 % a code, and its transistor run at that code read between -0.42 and -2.14 ps, so the error against code flattens near lock and a line through points 1.6 codes apart crosses zero lower. The held cycles at 91.420 read -3.56 ps, inside the 5 ps check, with 7 early decisions of 8. A second held point at the predicted code corrected by the pair's measured gain, or a trial placed one code rather than two above the free estimate, would bring the run within the check; neither has been run.

The detector's flip is bracketed only by the held cycles' errors, -2.44 ps early and +0.35 ps late at tt, so -1.05 ps is known to about ±1.4 ps. The live cycles of the same run put it between -2.71 ps (early) and -1.89 ps (late), and the earlier run's between -2.14 and -1.86 ps. The settling run's select margin in lock was 34.3 ps against the transistors' 44.0 ps, so the behavioural divider's delay still differs from the fitted one by about 10 ps.

The same commit at every corner (`signoff sim signoff/liemdll.toml loop --corner C`, schematic, 2026-12-23):

| figure | tt | ss | ff |
|---|---|---|---|
| free ring's code gain, injected ring's from the line (% a code) | 0.217, 0.161 | 0.097, 0.053 | 0.278, 0.200 |
| trial code and error (ps) | 93, -13.74 | 113, -4.95 | 103, -13.07 |
| transistor run's code, calibrated lock code | 91.420, 90.867 | 111.730, 110.665 | 101.824, 101.365 |
| return_map_slope | -0.207 | -0.285 | -0.190 |
| detector flip (ps) | -1.05 | -1.56 | -1.44 |
| eight cycles in lock: worst error (ps), early decisions, code offset | -3.52, 7, +0.555 | -1.96, 8, +1.066 | -4.23, 6, +0.459 |
| settling run (model): locked, worst error (ps), code offset | 1, -1.56, +0.219 | 0, -1.70, +0.765 | 1, -2.51, +0.189 |
| locked | 0 | 0 | 1 |
| spur (dBc), duty (%), power (mW) | not printed | not printed | -32.89, 46.01 to 52.11, 2.438 |

At ss the injected ring moves only 2.1 ps a code near lock at the top of band 0, so the prediction with the free ring's 0.097 % a code landed 1.07 codes above the line's zero crossing while its error was only -2.26 ps. All eight cycles in lock then read early, between -1.53 and -1.96 ps, so the run failed on both decisions as well as on the code. The settling run, started from the calibrated code with its fitted blocks, reached 0.765 code above it in its last 16 cycles, with the behavioural detector flipping at -1.56 ps. At ss half a code is about 1 ps of error, less than the detector's offset, so the code check there cannot pass wherever the detector flips more than a picosecond from zero. The ss lock point lies on the compressed top of the DAC law, as the design review found. The return map's slope lies within ±0.5 at every corner.

