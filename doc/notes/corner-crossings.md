# Corner crossings

The sign-off corners pair slow transistors with heat and low supply and fast transistors with cold and high supply. The specification's ranges also allow the crossings below, and each block's shortest bench is run once at them with `signoff sim signoff/liemdll.toml BENCH --corner C --at ...` (schematic). Two parameters take two `--at` options, since a comma in one option makes a sweep.

| crossing | options |
|---|---|
| slow and cold | `--corner ss --at temp=-40` |
| fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` |
| large passives at typical | `--corner tt --at res_factor=1.2 --at cap_factor=1.15` |
| small passives at typical | `--corner tt --at res_factor=0.8 --at cap_factor=0.85` |

## Results

The runs below are on the present ring (stage 2 doubled, one band bank on n2 and one on fb, band switches six times wider), schematic, with `signoff sim signoff/liemdll.toml BENCH` and the options of the table above. The divider and standby runs were made on commit 691168d, except the standby run with large passives, which was made on commit 66d03d2 after its band and code search was mended (Band and code search of the standby bench, Fix). The tuning and mismatch runs were made on commit 76beb24, and no file under circuits differs between these three commits. A figure with no row is printed and gates nothing, and the plan's budget is named where it sets one.

### Tuning

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| fmin_ghz | range_low, at most 3.0 | 0.9896 | 2.1128 | 1.0983 | 1.9408 |
| fmax_ghz | range_high, at least 5.0 | 5.6309 | 7.1740 | 6.2497 | 7.2117 |
| overlap_pct | band_overlap, at least 10 | 49.55 | 47.21 | 56.31 | 50.54 |
| duty_min_pct | duty_band_low, at least 45 | 49.34 | 48.94 | 49.53 | 49.21 |
| duty_max_pct | duty_band_high, at most 55 | 54.13 | 52.68 | 53.95 | 53.00 |
| drift_codes | none (8 codes budgeted) | 1.57 | 0.87 | 2.49 | 0.88 |
| period_shift_ps | none | 0.017 | 0.212 | 0.028 | 0.026 |
| pin_slope_mv_per_ps | none (25 mV/ps target) | 8.87 | 7.14 | 8.57 | 7.90 |

Every row is met at all four crossings. The lowest frequency is band 7 at code 0 and the highest band 0 at code 127 in each run. range_low, which failed at the fast and hot crossing and with small passives on the front end with both band banks on n2 (3.824 and 3.309 GHz, commit 010b037), now has more than 0.8 GHz to spare at both. The slow and cold crossing has the least room at the top, since only band 0 passes 5.0 GHz there (band 1 ends at 4.882 GHz). The pin slope is fb's edge at the operating point near 3.1 GHz in each run, far below its target as at the sign-off corners (plan:pin-slope).

### Mismatch

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| static_phase_error_ps | static_phase_error, at most 2 | 9.5273 | 6.2881 | 5.9292 | 6.4007 |
| offset_mean_ps | none | -6.6836 | -3.6706 | -3.4829 | -4.0500 |
| offset_sigma_ps | none (0.5 ps budgeted) | 0.9479 | 0.8725 | 0.8154 | 0.7836 |
| nominal_offset_ps | none (0.3 ps budgeted) | -6.1092 | -3.2655 | -3.0248 | -3.6258 |
| pin_slope_mv_per_ps | none (25 mV/ps target) | 8.31 | 5.91 | 8.10 | 7.48 |
| fast_band, fast_code | none | 0, 62 | 3, 65 | 1, 82 | 3, 74 |
| slow_band, slow_code | none | 4, 92 | 7, 90 | 4, 64 | 6, 40 |
| sample_end_band | none | 0 | 3 | 1 | 3 |
| clock_to_early_ps | none | 36.07 | 28.54 | 30.63 | 29.26 |
| metastable_window_ps | none | not printed | not printed | 0.000244 | 0.000244 |
| slowest_resolve_ps | none | not printed | not printed | 58.94 | 63.01 |
| dac_step_sigma_lsb | none | 0.1803 | 0.1328 | 0.1602 | 0.1486 |
| dac_worst_step_lsb | none | 0.3824 | 0.5750 | 0.4512 | 0.5401 |

static_phase_error misses its 2 ps at all four crossings, as at the three sign-off corners (6.17 ps at tt, 12.98 at ss and 6.14 at ff), and stands in signoff/pending. The 20 samples ran at the 5.0 GHz end in each run, where the nominal offset's size plus three pilot spreads was the larger. The nominal offsets there were -6.11, -3.27, -3.02 and -3.63 ps against -4.02, +0.63, -1.46 and -0.30 ps at the 3.0 GHz end. The metastable window and the slowest resolution are measured at the typical corner alone, so the ss and ff crossings print neither. At the fast and hot crossing the 3.0 GHz end is band 7, where fb swings only from 0.013 to 0.632 V on the 0.665 V supply and rises at 5.91 mV/ps, the slowest pin edge of these runs.

### Divider

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| ratio_errors | divide_ratio, at most 0 | 0 | 0 | 0 | 0 |
| edge_count_errors | none | 0 | 0 | 0 | 0 |
| retime_margin_ps | none (15 ps budgeted) | 31.7 | 37.7 | 37.5 | 36.5 |
| miss_errors | none | 0 | 0 | 0 | 0 |
| n1_low_max_mv | none | 40.1 | 39.8 | 42.5 | 42.6 |
| control_errors | none | 0 | 0 | 0 | 0 |
| ring top, band 0 code 127 (GHz) | none | 5.622 | 7.170 | 6.244 | 7.206 |
| ring bottom, band 7 code 4 (GHz) | none | 1.023 | 2.166 | 1.136 | 1.995 |
| ring at 5 GHz, band and code | none | 0, 87 | 3, 111 | 1, 110 | 3, 127 |
| ring at 5 GHz (GHz) | none | 5.237 | 5.265 | 5.269 | 5.290 |
| two stage delays at 5 GHz (ps) | none | 60.8 | 59.9 | 61.2 | 60.1 |
| worst rising n1 to rising sel at 5 GHz (ps) | none | 29.2 | 22.1 | 23.7 | 23.6 |
| simulator CPU (s) | none | 3017 | 2417 | 2569 | 2134 |

divide_ratio is met at all four crossings. Every N from 12 to 20 divided exactly in ten periods of tc and of div_out at 1.1 times the ring's top, and the ring-clocked runs at the top (N = 19) and the bottom (N = 12) counted three periods each. The retime margin keeps 16.7 ps or more above its 15 ps budget. It is least at the slow and cold crossing, where rising n1 to rising sel is slowest (29.2 ps), as at the ss corner (30.9 ps, margin 29.9 ps). In the timed run the period aimed 36 ps early read a miss at each crossing and the periods aimed on time and 10 ps early read none. At the ff corner, by contrast, a reference aimed 36 ps early came about 41 ps early and read no miss (plan:miss-threshold). The ring's top and bottom agree with the tuning bench's fmax_ghz and fmin_ghz above to within 0.06 GHz, the bottom here being at code 4 and not 0.

### Standby

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| current_ua | standby_current, at most 10 at tt and 25 C (stretch) | 0.8342 | 7.1719 | 1.0278 | 0.9949 |
| leakage_ua | none | 0.0536 | 6.2640 | 0.0987 | 0.0991 |
| current_refbuf_ua | none | 0.6459 | 1.6420 | 0.7820 | 0.7626 |
| current_retime_ua | none | 0.1906 | 1.4780 | 0.1684 | 0.1531 |
| wake_cycles | none | 16 | 9 | 12 | 9 |
| wake cycles of nbias, vn, vp | none | 7, 16, 10 | 7, 9, 8 | 7, 12, 9 | 6, 9, 7 |
| band, code near 5.0 GHz | none | 0, 71 | 3, 77 | 1, 88 | 3, 88 |
| ring_ghz | none | 5.038 | 5.016 | 4.998 | 5.033 |

The standby row holds at typical and 25 C alone, so the slow and cold and the fast and hot figures are given against it only as context. With small passives, which are at typical and 25 C, it is met. The fast and hot crossing draws the most, and 6.26 of its 7.17 uA is static leakage, led by retime (1.41 uA), refbuf (0.79), the detector (0.49), the output buffer (0.45), the swallow counter (0.42) and the prescaler (0.37). The earlier ring drew 8.20 uA there (commit ef78c92). At the slow and cold crossing nearly all of the 0.83 uA is the switching of refbuf and retime, and vn takes 16 cycles to settle, one more than at the ss corner.

With large passives the first run stopped before it measured a current, with no band and code near 5.0 GHz after 8 runs. Its search started from the typical corner's first guess, band 4 code 72, which ran at 3.049 GHz there, and moved one band at a time, and its eighth and last run, band 1 code 110, gave 5.271 GHz, 5.4 % above the target against the 1.5 % it accepts. The search now jumps bands by the measured frequency and takes a secant step on code within a band. From the typical corner's new first guess, band 2 code 92 (4.428 GHz here), it ran band 1 code 72 (4.767 GHz) and ended at band 1 code 88 (4.998 GHz) after three runs. The row is met there with 1.0278 uA against 1.0117 uA at tt on the same commit, and vn takes 12 cycles to settle against 10 at tt. The wake run's time step collapsed at a 5 ps maximum step and went through at 3 ps.

At the slow and cold crossing the operating points of the current run (supplies split by block) and of the wake run did not converge with 1 Tohm shunts, so both transients started from the points with 10 Gohm shunts, as doc/notes/standby-wake.md had found at ff only. The wake run's time step collapsed at a 5 ps maximum step, and the run at 3 ps went through.

### Prescaler

The prescaler bench was not run again. The bench script and the four blocks it places (clkbuf, prescaler, swallow and retime) have not changed since commit 42dd6a6, nor have the simulation helpers it calls, so its figures from that commit still describe the present circuits. Both crossings meet prescaler_fmax, at least 5.0 GHz.

| crossing | fmax_ghz | at 0.60 V | at 0.70 V | at 0.80 V |
|---|---|---|---|---|
| slow and cold | 23.376 | 19.426 | 24.863 | 28.128 |
| fast and hot at low supply | 29.918 | 24.863 | 31.821 | 36 (a bound, the raised ceiling passed) |

### Run times

The machine was shared with a CI run and other work during these runs (load 7 to 18 on 8 cores), so the wall times are long. CPU is the user time of signoff and everything below it. Each run used its own folder under build/signoff.

| bench | crossing | ended (UTC) | wall minutes | CPU minutes |
|---|---|---|---|---|
| divider | slow and cold | 02:02 | 35.9 | 50.3 |
| divider | fast and hot at low supply | 01:56 | 29.4 | 40.3 |
| divider | large passives | 02:34 | 28.1 | 42.9 |
| divider | small passives | 03:00 | 23.7 | 35.6 |
| standby | slow and cold | 02:44 | 17.9 | 17.1 |
| standby | fast and hot at low supply | 02:17 | 19.3 | 19.2 |
| standby | large passives (stopped) | 02:51 | 5.0 | 4.7 |
| standby | large passives (commit 66d03d2) | 03:37 | 18.6 | not recorded |
| standby | small passives | 03:07 | 10.1 | 10.1 |

## Not run

- The prescaler bench has not been run with large and small passives. Its four blocks hold no resistor, so there the crossings would move only their estimated wire capacitances by 15 %.
- The loop bench is not a block bench and is not run at the crossings.
