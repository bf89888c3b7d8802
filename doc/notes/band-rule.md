# Band rule and trial code

The band search tries every band at one trial code and keeps the slowest band whose divider count is fast there, so the trial code sets the band for a target and with it the code at which the ring locks. The plan asks that at every corner the lock code for 5.0 GHz lie where one code moves the ring by at least 0.2 %, with at least 16 codes above it for the drift and the wake preset. On the other side, the calibration ends at the lowest code that counts fast (2050 of a 2048-cycle window, 0.098 % above the target), so it ends between 0.098 % and 0.098 % plus one code's step above its target, and the logic bench allows 0.5 %. A step of more than 0.40 % a code can therefore end a calibration outside that window.

With the trial code at 96, the ss ring kept band 1, which runs at 5.023 GHz at code 96, and locked at code 92.8, where a code moves it only 0.148 %. The trial code is now 88 (sim/ring.py, rtl/liemdll_band_search.sv and the logic bench), the highest of 96, 88, 80, 72 and 64 that meets the plan at every corner and crossing.

## Runs

`python3 -m benches.band_rule TABLE OUT` runs in the environment that `signoff sim` gives a bench and reads the tuning table of a tuning run at the same corner. For each trial code and for 5.0 and 3.0 GHz it measures bands at the trial code until it has the slowest that counts fast, then the two neighbouring codes around the target in that band and the first code that counts fast, each a free-running run of the deck of sim/ring.py. The lock code is the fractional code at the target on the power law between the two neighbours, the gain is theirs, and the first fast code's frequency is where a calibration whose count reads exactly would end.

Each configuration below is `signoff sim signoff/liemdll.toml tuning --corner C --out build/tuning_NAME` with the options of the table, followed by the study on that run's header, cells and table (schematic, 2026-12-24, two simulators at a time on a shared machine). The tuning runs at tt, ss, ff and with doubled wire loads had the trial code at 96, and those at the four crossings at 88 (commit 9087930), which moves only the tuning bench's lock plan. The circuits are those of commit 4e64a0e.

| configuration | options | tuning CPU minutes | study runs | study CPU minutes |
|---|---|---|---|---|
| tt | `--corner tt` | 13.88 | 28 | 8.06 |
| ss | `--corner ss` | 13.40 | 33 | 9.49 |
| ff | `--corner ff` | 12.75 | 28 | 7.20 |
| ss, wire loads doubled | `--corner ss --at wire_cap=0.3e-15` | 11.17 | 29 | 5.85 |
| slow and cold | `--corner ss --at temp=-40` | 10.60 | 30 | 6.91 |
| fast and hot at low supply | `--corner ff --at temp=125 --at vdd=0.665` | 8.45 | 23 | 5.01 |
| large passives | `--corner tt --at res_factor=1.2 --at cap_factor=1.15` | 10.37 | 25 | 5.15 |
| small passives | `--corner tt --at res_factor=0.8 --at cap_factor=0.85` | 8.19 | 27 | 5.42 |

CPU minutes are the user and system time of the whole command from /usr/bin/time. Every tuning run met its rows, and its lock plan printed the study's figures at its own trial code.

## Lock point at 5.0 GHz

Each cell gives the band kept, the lock code, the gain at the lock code in % a code and the codes above it.

| configuration | 96 | 88 | 80 | 72 | 64 |
|---|---|---|---|---|---|
| tt | 2, 56.779, 0.3811, 70.2 | 2, 56.779, 0.3811, 70.2 | 2, 56.779, 0.3811, 70.2 | 2, 56.779, 0.3811, 70.2 | 2, 56.779, 0.3811, 70.2 |
| ss | **1, 92.813, 0.1481, 34.2** | 0, 24.891, 0.3765, 102.1 | 0, 24.891, 0.3765, 102.1 | 0, 24.891, 0.3765, 102.1 | 0, 24.891, 0.3765, 102.1 |
| ff | 4, 83.872, 0.3771, 43.1 | 4, 83.872, 0.3771, 43.1 | 3, 46.482, **0.5299**, 80.5 | 3, 46.482, **0.5299**, 80.5 | 3, 46.482, **0.5299**, 80.5 |
| ss, wire loads doubled | 0, 37.352, 0.3063, 89.6 | 0, 37.352, 0.3063, 89.6 | 0, 37.352, 0.3063, 89.6 | 0, 37.352, 0.3063, 89.6 | 0, 37.352, 0.3063, 89.6 |
| slow and cold | 1, 75.142, 0.3167, 51.9 | 1, 75.142, 0.3167, 51.9 | 1, 75.142, 0.3167, 51.9 | 0, 32.810, **0.5104**, 94.2 | 0, 32.810, **0.5104**, 94.2 |
| fast and hot at low supply | 3, 42.486, 0.3284, 84.5 | 3, 42.486, 0.3284, 84.5 | 3, 42.486, 0.3284, 84.5 | 3, 42.486, 0.3284, 84.5 | 3, 42.486, 0.3284, 84.5 |
| large passives | 1, 55.031, **0.4491**, 72.0 | 1, 55.031, **0.4491**, 72.0 | 1, 55.031, **0.4491**, 72.0 | 1, 55.031, **0.4491**, 72.0 | 1, 55.031, **0.4491**, 72.0 |
| small passives | 3, 50.515, 0.3219, 76.5 | 3, 50.515, 0.3219, 76.5 | 3, 50.515, 0.3219, 76.5 | 3, 50.515, 0.3219, 76.5 | 3, 50.515, 0.3219, 76.5 |

Figures in bold miss the plan's 0.2 % or exceed the 0.40 % step above which a calibration can end more than 0.5 % above its target. The ss band 1 ran at 4.964 GHz at code 88, 0.73 % below 5.0 GHz, and the ff band 4 at 5.077 GHz, 1.54 % above, so the count decides both bands at 88 with room.

## Lock point at 3.0 GHz

| configuration | 96 | 88 | 80 | 72 | 64 |
|---|---|---|---|---|---|
| tt | 6, 90.144, 0.2989, 36.9 | 5, 49.016, 0.4671, 78.0 | 5, 49.016, 0.4671, 78.0 | 5, 49.016, 0.4671, 78.0 | 5, 49.016, 0.4671, 78.0 |
| ss | 4, 75.572, 0.2088, 51.4 | 4, 75.572, 0.2088, 51.4 | 4, 75.572, 0.2088, 51.4 | 3, 27.155, 0.4141, 99.8 | 3, 27.155, 0.4141, 99.8 |
| ff | 7, 72.820, 0.4850, 54.2 | 7, 72.820, 0.4850, 54.2 | 7, 72.820, 0.4850, 54.2 | 6, 35.940, 0.6186, 91.1 | 6, 35.940, 0.6186, 91.1 |
| ss, wire loads doubled | 4, 86.222, 0.1803, 40.8 | 4, 86.222, 0.1803, 40.8 | 3, 32.463, 0.3806, 94.5 | 3, 32.463, 0.3806, 94.5 | 3, 32.463, 0.3806, 94.5 |
| slow and cold | 4, 73.322, 0.3679, 53.7 | 4, 73.322, 0.3679, 53.7 | 4, 73.322, 0.3679, 53.7 | 3, 41.602, 0.5244, 85.4 | 3, 41.602, 0.5244, 85.4 |
| fast and hot at low supply | 7, 65.564, 0.2891, 61.4 | 7, 65.564, 0.2891, 61.4 | 7, 65.564, 0.2891, 61.4 | 7, 65.564, 0.2891, 61.4 | 6, 20.163, 0.5130, 106.8 |
| large passives | 4, 55.019, 0.4855, 72.0 | 4, 55.019, 0.4855, 72.0 | 4, 55.019, 0.4855, 72.0 | 4, 55.019, 0.4855, 72.0 | 4, 55.019, 0.4855, 72.0 |
| small passives | 7, 86.013, 0.2453, 41.0 | 7, 86.013, 0.2453, 41.0 | 6, 31.600, 0.4869, 95.4 | 6, 31.600, 0.4869, 95.4 | 6, 31.600, 0.4869, 95.4 |

The plan's rule is written for 5.0 GHz. At 3.0 GHz the gain is below 0.2 % only with doubled wire loads at ss (band 4, 0.1803 % at 96 and 88), and above 0.40 % at ff, with large passives, and at tt from 88 down.

## Where the calibration ends

The first fast code and its frequency above the target, at 88 and where another trial code differs.

| configuration | 5.0 GHz at 88 | 5.0 GHz, other trial codes | 3.0 GHz at 88 | 3.0 GHz, other trial codes |
|---|---|---|---|---|
| tt | 58, +0.4633 % | | 50, +0.4595 % | 96: 91, +0.2557 % |
| ss | 26, +0.4117 % | 96: 94, +0.1763 % | 77, +0.2958 % | 72 and 64: 28, +0.3500 % |
| ff | 85, +0.4241 % | 80 to 64: 47, +0.2745 % | **74, +0.5702 %** | 72 and 64: **37, +0.6550 %** |
| ss, wire loads doubled | 38, +0.1985 % | | 87, +0.1403 % | 80 to 64: 33, +0.2040 % |
| slow and cold | 76, +0.2717 % | 72 and 64: **34, +0.6052 %** | 74, +0.2494 % | 72 and 64: 42, +0.2087 % |
| fast and hot at low supply | 43, +0.1685 % | | 66, +0.1259 % | 64: 21, +0.4291 % |
| large passives | 56, +0.4352 % | | 56, +0.4762 % | |
| small passives | 51, +0.1560 % | | 87, +0.2422 % | 80 to 64: 32, +0.1946 % |

At ff the 3.0 GHz target (N = 12) ends 0.570 % above at every trial code from 96 to 80, because band 7 moves 0.485 % a code there and code 73 runs only 0.087 % above 3.0 GHz, below the fast count. No trial code mends this.

## Choice

96 misses the plan at ss by 0.052 % a code. 88 meets it at every corner and crossing, with a least gain of 0.3063 % (ss with doubled wire loads) and at least 43.1 codes above (ff). At 80 and below ff takes band 3 at 0.530 % a code, and at 72 and below the slow and cold crossing takes band 0 at 0.510 %, where a calibration at 5.0 GHz ended 0.605 % above.

The tuning bench with the trial code at 88 (`signoff sim signoff/liemdll.toml tuning --corner C`, schematic, ss on commit 4bfc0da and ff and tt on commit 3d099dd) printed every row as at 96 and these lock plans:

| corner | lock_band | lock_code | code_gain_pct | codes_above | cpu_minutes as printed |
|---|---|---|---|---|---|
| tt | 2 | 56.779 | 0.3811 | 70.221 | 10.51 |
| ss | 0 | 24.891 | 0.3765 | 102.11 | 10.85 |
| ff | 4 | 83.872 | 0.3771 | 43.128 | 11.86 |

The rule holds at the corners and crossings, not at every temperature between them. At ss band 1 runs at 5.0021 GHz at code 88 at 95 °C, 0.04 % above 5.0 GHz and just under the fast count, and a code moves it 0.168 % there (codes 87 and 88). At 105 °C it runs at 4.9892 GHz. By the slope between the two, below about 93 °C band 1 counts fast at 88 and is kept, so the 5.0 GHz lock code lies just below 88 at about 0.17 % a code. These are free-running runs of the deck of sim/ring.py at ss with `.temp` moved, band 1 codes 86 to 90 at 95 and 105 °C (schematic, 1.94 CPU minutes). For the rule to hold at every temperature, the trial code itself must lie where each band that can be kept moves the ring by 0.2 % a code, which at ss band 1 is near code 72 (0.204 % between codes 64 and 72 at 125 °C), and at 72 the slow and cold crossing and ff leave the step limit.

Two misses stand at 88 as they did at 96. With large passives a code moves the ring 0.449 % at 5.0 GHz and 0.486 % at 3.0 GHz, above 0.40 % at every trial code, so a target just below a code's fast count ends above 0.5 %, though the two targets studied end within it. At ff the 3.0 GHz calibration ends 0.570 % above.

## Logic bench

`python3 -m benches.logic` and `make logic` at 88 (model with the committed includes, 2026-12-24) gave 0 failures at tt and ss and 1 at ff, cold_start_n12, with unknown_outputs = 0. Its calibration ended at band 7 code 79, 3.0158 GHz for 3.0 GHz (0.527 % above). In the model band 7 at ff runs at 3.0015 GHz at code 78, an expected count of 2049.02, which reads 2049 or 2050 with the window's phase. With the trial code at 96 the same case read 2050 and ended at code 78, so the case passed there by the count's phase, not by a margin. The relock counts were 17, 15 and 20 cycles at tt, ss and ff, as at 96. The case stays in as a miss.

## Model bench

`signoff sim signoff/liemdll.toml model --corner tt --out build/model_tt` at 88 (commit 9087930, schematic blocks and model, 12.30 CPU minutes of the whole command, 12.09 as the bench printed them) gave jitter_rms_ps = 2.134, relock_cycles = 21 and bandwidth_mhz = 7.866, the figures of the sign-off run at 96. The highest code the search selects is now band 3 code 88 (4.6331 GHz) and the lowest band 3 code 39 (3.8997 GHz), and the worst relock is the lowest code heated, 21 cycles (highest cooled 13, highest heated 19, lowest cooled 10). The bandwidth is set at N = 12, band 5 code 51, as before. The model bench was not run at ss and ff.

## Model tables against the schematic

The model's corner includes hold a few points of each band from the tuning table (tests/cases), and the power law between them misplaces the trial-code frequency of bands that have only their end points. The model's choices at 88 (model, from the committed includes):

| corner | 5.0 GHz | 3.0 GHz |
|---|---|---|
| tt | 2, 56.866, 0.3772 | 5, 50.027, 0.5148 |
| ss | 0, 24.969, 0.3742 | 3, 28.415, 0.4483 |
| ff | 4, 87.669, 0.3721 | 7, 77.896, 0.4786 |

At 5.0 GHz the model keeps the same bands as the schematic at 88, but at ff band 4 runs at 5.0061 GHz at code 88 in the model against 5.077 GHz in the schematic, only 0.024 % above the fast count, and its lock code lies 3.8 codes higher. At 3.0 GHz at ss the model keeps band 3 where the schematic keeps band 4, since its band 4 has no point between codes 0 and 127 and runs at 2.980 GHz at code 88 against 3.073 GHz. At 96 the model kept band 0 at ss for 5.0 GHz where the schematic kept band 1. The tuning bench's lock-plan runs at the trial code are not in its table, so the model cannot see them.
