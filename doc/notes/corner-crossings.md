# Corner crossings

The sign-off corners pair slow transistors with heat and low supply and fast transistors with cold and high supply. The specification's ranges also allow the crossings below, and each block's shortest bench is run once at them with `signoff sim signoff/liemdll.toml BENCH --corner C --at ...` (schematic). Two parameters take two `--at` options, since a comma in one option makes a sweep.

| crossing | options |
|---|---|
| slow and cold | `--corner ss --at temp=-40` |
| fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` |
| large passives at typical | `--corner tt --at res_factor=1.2 --at cap_factor=1.15` |
| small passives at typical | `--corner tt --at res_factor=0.8 --at cap_factor=0.85` |

## Results

The runs below are on the present ring (band switches sized to their loads, wider DAC diodes and starving devices, the earlier window close in the retime and a band bank on ref_g beside refbuf), schematic, each `signoff sim signoff/liemdll.toml BENCH` with the options of the table above and its own `--out` folder. They were made on commit 2df425c on 2026-12-24, one bench at a time. No file under circuits has changed since commit 4e64a0e. A figure with no row is printed and gates nothing, and the plan's budget is named where it sets one.

No row misses at any crossing that was run. The code gain is above the plan's 0.2 % a code and the pin slope below its 20 mV/ps target at all four, as at the sign-off corners, and neither has a row.

### Tuning

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| fmin_ghz | range_low, at most 3.0 | 0.9820 | 2.1862 | 1.0955 | 1.9829 |
| fmax_ghz | range_high, at least 5.0 | 6.5979 | 8.4203 | 7.2817 | 8.4691 |
| overlap_pct | band_overlap, at least 10 | 52.92 | 53.25 | 58.01 | 55.56 |
| duty_min_pct | duty_band_low, at least 45 | 47.95 | 47.38 | 47.82 | 47.30 |
| duty_max_pct | duty_band_high, at most 55 | 52.90 | 50.55 | 52.46 | 50.90 |
| drift_codes | none (8 codes budgeted) | 2.21 | 2.03 | 3.18 | 1.73 |
| period_shift_ps | none (0.3 ps budgeted) | 0.038 | 0.083 | 0.051 | 0.042 |
| pin_slope_mv_per_ps | none (20 mV/ps target) | 8.21 | 6.90 | 7.86 | 7.67 |
| lock_band, lock_code | none | 1, 75.142 | 3, 42.486 | 1, 55.031 | 3, 50.515 |
| code_gain_pct | none (0.2 % a code planned) | 0.3167 | 0.3284 | 0.4491 | 0.3219 |
| codes_above | none | 51.858 | 84.514 | 71.969 | 76.485 |

Every row is met at all four crossings. The lowest frequency is band 7 at code 0 and the highest band 0 at code 127 in each run. The slow and cold crossing now has two bands above 5.0 GHz at the top code (band 1 reaches 5.639 GHz), where the earlier ring had only band 0. The pin slope is fb's or ref_g's edge at the point near 3 GHz in each run, far below its target as at the sign-off corners (plan:pin-slope), and least at the fast and hot crossing (band 6 code 28). The largest drift is with large passives, band 3 code 33 cooled to 5 °C.

The code gain at the lock code is above the plan's 0.2 % at every crossing, as at tt and ff. It is largest with large passives, 0.4491 % at band 1 code 55.0, against 0.381 % at tt at band 2 code 56.8, where the slower ring takes the next faster band. Codes 55 and 56 ran at 4.9993 and 5.0218 GHz there. On the ring with a DAC base of 90 units the logic bench failed at ff with a calibration step of 0.45 % a code, before its first tracking step was tied to the drift (doc/notes/ring-slow-corner-speed.md). The logic and model benches have not been run with the gain of this crossing.

### Divider

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| ratio_errors | divide_ratio, at most 0 | 0 | 0 | 0 | 0 |
| edge_count_errors | none | 0 | 0 | 0 | 0 |
| retime_margin_ps | none (15 ps budgeted) | 31.0 | 39.8 | 36.9 | 36.9 |
| close_margin_ps | none (15 ps budgeted) | 22.0 | 31.1 | 29.0 | 29.4 |
| miss_errors | none | 0 | 0 | 0 | 0 |
| n1_low_max_mv | none | 65.8 | 74.8 | 73.1 | 73.2 |
| control_errors | none | 0 | 0 | 0 | 0 |
| ring top, band 0 code 127 (GHz) | none | 6.586 | 8.420 | 7.275 | 8.466 |
| ring bottom, band 7 code 4 (GHz) | none | 1.014 | 2.242 | 1.130 | 2.039 |
| 5 GHz select runs, band and code | none | 1, 92 | 4, 127 | 2, 118 | 3, 69 |
| free ring there (GHz) | none | 5.240 | 5.056 | 5.236 | 5.266 |
| two stage delays at 5 GHz (ps) | none | 58.3 | 61.4 | 59.2 | 59.0 |
| worst rising n1 to rising sel at 5 GHz (ps) | none | 27.2 | 21.6 | 22.3 | 22.1 |
| timed run's reference offsets (ps) | none | -0.1, -11.9, -132.7 | -0.1, -17.0, -124.7 | -0.1, -12.7, -121.5 | -0.1, -13.3, -120.5 |
| simulator CPU (s) | none | 1801 | 1496 | 1809 | 1334 |

divide_ratio is met at all four crossings, and both select margins keep their 15 ps budget, the least being the slow and cold crossing's close margin of 22.0 ps. As at the sign-off corners the close margin is least for the timed run's reference that came 11.9 to 17.0 ps early, after which fb falls sooner. The other injections, at lock and with the reference late, gave 27.0 to 29.1 ps (slow and cold), 37.5 to 39.3 (fast and hot), 34.5 to 36.9 (large passives) and 34.4 to 36.3 (small passives). The slow and cold crossing has the slowest rising n1 to rising sel and so the least opening margin, though 5.2 ps more than the ss corner's 25.8 ps. Its close margin of 22.0 ps is 6.4 ps above the ss corner's 15.6 ps (both ss figures from the divider bench on commit 0cfc52f). In each timed run the period aimed 36 ps early read a miss and the periods aimed on time and 10 ps early read none. The printed offset of the early period pairs ref_g with a later fb edge, as at the sign-off corners (plan:miss-threshold). The fast and hot crossing ran its 5 GHz select runs at the top code of band 4, whose free ring at 5.056 GHz lies 1.1 % above 5.0 GHz.

### Standby

| figure | row | slow and cold | fast and hot at low supply |
|---|---|---|---|
| current_ua | standby_current, at most 10 at tt and 25 C (stretch) | 0.7827 | 7.9351 |
| leakage_ua | none | -0.0011 | 7.0272 |
| current_refbuf_ua, leakage_refbuf_ua | none | 0.6428, 0.0025 | 1.8685, 1.0132 |
| current_retime_ua, leakage_retime_ua | none | 0.1570, 0.0172 | 1.5362, 1.4657 |
| current_idac_ua, leakage_idac_ua | none | -0.0302, -0.0292 | 0.2917, 0.2917 |
| wake_cycles | none | 14 | 8 |
| wake_cycles of nbias, vn, vp | none | 8, 14, 11 | 6, 8, 7 |
| wake_cycles of vn_replica, vp_replica | none | 15, 11 | 8, 7 |
| band, code, ring_ghz | none | 0, 33, 5.005 | 4, 109, 4.940 |
| search_runs | none | 4 | 2 |

The standby row holds at typical and 25 C alone, so these two figures are context, and both lie below its 10 uA. The fast and hot crossing draws the most, 7.9351 uA against 7.1719 on the earlier ring, and 7.0272 uA of it is static leakage, led by retime (1.47 uA), refbuf (1.01), the detector (0.49), the output buffer (0.45), the swallow counter (0.42) and the prescaler (0.37). refbuf, which now carries a band bank on ref_g, leaked 0.79 uA there on the earlier ring and retime 1.41. At the slow and cold crossing nearly all of the 0.7827 uA is the switching of refbuf and retime. There the DAC's own supply reads -0.0302 uA, current flowing back into it, and the quiet current of the whole is -0.0011 uA. The path has not been traced. At the slow and cold crossing vn settles in 14 cycles and the replica's vn in 15, against a wake_cycles of 10 at tt in the sign-off run on commit 1e384b1. As on the earlier ring, the slow and cold crossing's operating points of the current run and of the wake run did not converge with 1 Tohm shunts, and both transients started from the points with 10 Gohm shunts.

### Run times

CPU is the user and system time of signoff and everything below it, from /usr/bin/time. Each run had its own folder under build and ran alone among this work's runs, on a machine shared with other work (load 7 to 12 on 8 cores).

| bench | crossing | ended (UTC) | wall minutes | CPU minutes |
|---|---|---|---|---|
| tuning | slow and cold | 00:29 | 7.85 | 13.97 |
| tuning | fast and hot at low supply | 00:35 | 6.01 | 11.20 |
| tuning | large passives | 00:42 | 7.07 | 12.97 |
| tuning | small passives | 00:48 | 5.64 | 10.63 |
| divider | slow and cold | 01:08 | 19.96 | 30.12 |
| divider | fast and hot at low supply | 01:25 | 16.90 | 25.03 |
| divider | large passives | 01:45 | 20.19 | 30.28 |
| divider | small passives | 02:00 | 14.51 | 22.32 |
| standby | slow and cold | 02:12 | 8.84 | 8.55 |
| standby | fast and hot at low supply | 02:26 | 13.57 | 13.60 |

## Earlier ring

These runs were made on the ring before the present one (stage 2 doubled, one band bank on n2 and one on fb, band switches six times wider, the window closed later by the retime), schematic, with the options above. The divider and standby runs were made on commit 691168d, the standby run with large passives on commit 66d03d2 after its band and code search was mended (doc/notes/standby-search.md), and the tuning and mismatch runs on commit 76beb24. No file under circuits differs between these three commits.

| figure | row | slow and cold | fast and hot at low supply | large passives | small passives |
|---|---|---|---|---|---|
| tuning fmin_ghz | range_low, at most 3.0 | 0.9896 | 2.1128 | 1.0983 | 1.9408 |
| tuning fmax_ghz | range_high, at least 5.0 | 5.6309 | 7.1740 | 6.2497 | 7.2117 |
| tuning overlap_pct | band_overlap, at least 10 | 49.55 | 47.21 | 56.31 | 50.54 |
| tuning duty_min_pct, duty_max_pct | duty_band_low and duty_band_high, 45 to 55 | 49.34, 54.13 | 48.94, 52.68 | 49.53, 53.95 | 49.21, 53.00 |
| tuning drift_codes | none (8 codes budgeted) | 1.57 | 0.87 | 2.49 | 0.88 |
| tuning pin_slope_mv_per_ps | none (20 mV/ps target) | 8.87 | 7.14 | 8.57 | 7.90 |
| mismatch static_phase_error_ps | static_phase_error, at most 2 | 9.5273 | 6.2881 | 5.9292 | 6.4007 |
| mismatch offset_mean_ps | none | -6.6836 | -3.6706 | -3.4829 | -4.0500 |
| mismatch nominal_offset_ps | none (0.3 ps budgeted) | -6.1092 | -3.2655 | -3.0248 | -3.6258 |
| divider ratio_errors | divide_ratio, at most 0 | 0 | 0 | 0 | 0 |
| divider retime_margin_ps | none (15 ps budgeted) | 31.7 | 37.7 | 37.5 | 36.5 |
| divider n1_low_max_mv | none | 40.1 | 39.8 | 42.5 | 42.6 |
| standby current_ua | standby_current, at most 10 at tt and 25 C (stretch) | 0.8342 | 7.1719 | 1.0278 | 0.9949 |
| standby leakage_ua | none | 0.0536 | 6.2640 | 0.0987 | 0.0991 |
| standby wake_cycles | none | 16 | 9 | 12 | 9 |

static_phase_error missed its 2 ps at all four crossings, as at the sign-off corners, and every other row was met. The divider bench of that ring printed no close_margin_ps. At the slow and cold crossing only band 0 passed 5.0 GHz (band 1 ended at 4.882 GHz). At the fast and hot crossing 6.26 of the 7.17 uA in standby was static leakage, led by retime (1.41 uA), refbuf (0.79), the detector (0.49), the output buffer (0.45), the swallow counter (0.42) and the prescaler (0.37). At the slow and cold crossing the standby bench's operating points converged only with 10 Gohm shunts, and its wake run went through at a 3 ps maximum step.

The prescaler bench ran at the two crossings that move temperature and supply on commit 42dd6a6 and met prescaler_fmax at both.

| crossing | fmax_ghz | at 0.60 V | at 0.70 V | at 0.80 V |
|---|---|---|---|---|
| slow and cold | 23.376 | 19.426 | 24.863 | 28.128 |
| fast and hot at low supply | 29.918 | 24.863 | 31.821 | 36 (a bound, the raised ceiling passed) |

Since then the retime's select path was resized and the prescaler bench halves its search fewer times at a coarser time step. The devices on tc, the retime's only pin in the prescaler bench that switches, are as before, and the bench has not been run at the crossings again.

## Not run

- The standby bench has not been run with large or small passives on the present ring.
- The mismatch and prescaler benches have not been run at the crossings on the present ring.
- The loop bench is not a block bench and is not run at the crossings.
