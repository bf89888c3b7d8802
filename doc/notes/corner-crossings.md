# Corner crossings

The sign-off corners pair slow transistors with heat and low supply and fast transistors with cold and high supply. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at them with `signoff sim signoff/liemdll.toml BENCH --corner C --at ...` (schematic). Two parameters take two `--at` options, since a comma in one option makes a sweep.

| crossing | options |
|---|---|
| slow and cold | `--corner ss --at temp=-40` |
| fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` |
| large passives at typical | `--corner tt --at res_factor=1.2 --at cap_factor=1.15` |
| small passives at typical | `--corner tt --at res_factor=0.8 --at cap_factor=0.85` |

## Results

Tuning bench, on the front end with both band banks on n2 (commit 010b037):

| figure | ss cold | ff hot, 0.665 V | tt large passives | tt small passives |
|---|---|---|---|---|
| fmin_ghz (at most 3.0) | 1.411 | no figure, lowest point 3.824 | 1.571 | no figure, lowest point 3.309 |
| fmax_ghz (at least 5.0) | 6.390 | 8.062 | 7.194 | 8.136 |
| overlap_pct (at least 10) | 64.91 | | 68.86 | |
| duty_min_pct, duty_max_pct (45 to 55) | 49.69, 53.72 | | 50.43, 53.69 | |
| drift_codes (budget 8) | 5.20 | | 6.10 | |
| pin_slope_mv_per_ps (target 25) | 20.21 | | 19.64 | |

At the fast and hot crossing and with small passives no band reaches 3.1 GHz, so the bench stops and prints nothing. The lowest frequency in brackets is band 7 at code 0 from its log. The hysteresis of the starved stages is too narrow there and the frequency floor of doc/notes/ring-n2-floor.md returns. 12-fin hysteresis devices brought the hot crossing to 2.88 GHz but the top band at ss fell to 5.37 GHz, and 25 % more band capacitance reached only 3.07 GHz with small passives (doc/notes/ring-hot-fast-floor.md). range_low therefore fails at two crossings and stands in signoff/pending.

Prescaler bench (commit 42dd6a6), both met:

| crossing | fmax_ghz | at 0.60 V | at 0.70 V | at 0.80 V |
|---|---|---|---|---|
| slow and cold | 23.376 | 19.426 | 24.863 | 28.128 |
| fast and hot at low supply | 29.918 | 24.863 | 31.821 | 36 (a bound, the raised ceiling passed) |

Standby bench (commit ef78c92, segmented DAC), standby current against the stretch limit of 10 uA:

| crossing | current_ua |
|---|---|
| slow and cold | 1.73 |
| fast and hot at low supply | 8.20 |

The fast and hot crossing leaks most (refbuf 0.81 uA and retime 1.40 uA of static leakage). The wake counts of these runs were not kept, because the summary line that signoff prints cuts the figure list short and the run folder is emptied by the next run.

## Not run

The divider bench, the mismatch bench and the standby bench with large and small passives have not been run at the crossings. The loop is not a block bench and is not run there.
