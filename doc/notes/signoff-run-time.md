# Sign-off run time

The sign-off run of `.ci/run` on commit 691168d (2026-12-23, schematic) took 133 minutes against the 120 that CI allows. A second run on 7cdd434, with nothing else on the machine, had reached only the loop benches' transistor cycles after 83 minutes.

signoff hands its runs to as many threads as it has cores and submits them in the order of the limits file's rows: tuning, prescaler, divider and mismatch at three corners each, then the loop. On 8 cores the loop at ff, the longest run at 48 to 73 CPU minutes, started about 50 minutes in, and for its last half hour it ran nearly alone. On the first run the prescaler, divider and standby benches also ran past their time limits, because other simulations shared the machine.

`make test` now gives signoff 24 cores (`signoff run -j 24`), so that every bench and corner starts at once and the loop at ff runs from the start. The benches' time limits in signoff/liemdll.toml were raised to allow for the slower start of each run on a shared machine. The two runs used about 433 CPU minutes of benches, so the whole run is expected to take 75 to 90 minutes. This setting has not yet been through a whole run of `.ci/run`.

## Where the time went

The landing CI of the -j 24 setting did not finish within its 120 minutes. Every bench was then run alone at ff with `signoff sim` on commit cd33b11 (schematic, 2026-12-23, on a machine that ran two other workers' simulations beside it), and the CPU time of each was read with `time`.

| bench at ff | CPU minutes | largest part |
|---|---|---|
| loop | over 80 (the run was not waited for) | two calibration trials of 45 reference cycles and the transistor run of 47, each about 21 CPU minutes at 0.46 a cycle; one trial stopped on its time step after 8 minutes and ran again at reltol 5e-4 |
| divider | 39.9 | the modulus sweep at 1.1 times the ring's top, 174 ns at a 1 ps maximum step |
| mismatch | 25.9 | the detector flips, 16.7 minutes of wall time, then the DAC steps |
| standby | 21.0 | the wake transient, 46 reference cycles of the whole IP |
| tuning | 14.7 | 22 free-running ring runs at a 1 ps step |
| prescaler | 13.6 | 31 runs, of which the four at 5 GHz took the longest |
| logic (no corner) | 1.9 | |

## What was changed

The free-running ring deck (tuning, loop and standby searches, noise budget) now runs at a 2 ps maximum step. At ff, band 4 code 8, its period moved by 15 ppm against 1 ps and its CPU time fell from 34 to 19 seconds; 4 ps moved it by 77 ppm. The period-shift and pin-slope runs of the tuning bench stay at 1 ps. The divider's decks run at 2 ps, about 85 steps a cycle at 1.1 times the ring's top. The prescaler runs at 40 steps a cycle and no coarser than 2 ps, and its search halves four times between ceilings (three times against supply), which resolves its highest frequency to 3 %. The standby bench ends its wake run 24 cycles after wake instead of 40, since the slowest corner settles in 15; a node still outside its band in the last four cycles fails the bench, as before.

In the loop bench the two calibration runs no longer try the held operating point at once, because at ff it fails in both after about 2.5 CPU minutes each; the second now waits for the first's outcome. A calibration pair whose errors straddle zero now gives the lock code directly, where before the upper trial also had to be 2 ps early. At ss the pair at codes 112 and 114 read +3.86 and -1.55 ps, and a third trial of 45 cycles followed.

| bench at ff, after | CPU minutes | figures against before |
|---|---|---|
| divider | 22.1 | every figure equal (retime_margin_ps 47.4, n1_low_max_mv 47.9, miss_errors 1) |
| tuning | 11.5 | fmax_ghz 8.4636 against 8.4692, every other figure equal |
| prescaler (step alone) | 11.0 | every figure equal; the shorter search is not in this run |
| standby | 15.6 | every figure equal (current_ua 1.0799, wake_cycles 7) |

The mismatch bench now runs its DAC steps in a second simulator beside the detector flips, which takes about 9 minutes off its wall time at ff and none of its CPU time.

The loop bench at ff stays the longest chain: its runs follow one another (band search, fine sweep, calibration pair, transistor run), and the calibration pair alone took 21 and 35 CPU minutes there. Every other bench now runs under `nice -n 10`, so that the loop benches get the cores they ask for and the short benches fill the rest. Their time limits in signoff/liemdll.toml are 120 minutes, since a niced bench may wait for most of the run.

The calibration trials now end 26 reference cycles after their release instead of 34 (benches/loop.py). With that, the 2 ps ring and the serialised operating point, `signoff sim signoff/liemdll.toml loop --corner C` (schematic, 2026-12-23, machine shared with other work) locked at every corner:

| corner | calibrated code | worst error in lock | spur | CPU minutes, before and after |
|---|---|---|---|---|
| tt | 91.141 | -2.14 ps | -27.23 dBc | 57.09, 50.42 |
| ss | 111.459 with 34-cycle trials, 111.353 with 26 | -1.75 and -1.30 ps | -27.19 and -27.79 dBc | 51.42, 47.06 and 36.82 |
| ff | 101.853 | -4.58 ps | -33.37 dBc | 92.0, 70.22 |

At ss the first figures ran before the trials were shortened and the second after, with the model bench's logic. At ff the worst error moved from -3.21 to -4.58 ps, 0.42 ps inside the 5 ps check, and at tt the two 26-cycle trials were still rising by 0.1 to 0.15 ps a cycle when read, alike in both, so the shorter trials leave the zero crossing where the longer ones would put it to within about a tenth of a code. The whole of CI has not been run on these changes. Its estimate is about 450 CPU minutes of benches with the model bench, which is 56 minutes on 8 cores if the short benches fill the cores beside the loop's 50 to 60 minute chain at ff.

## A one-trial loop bench, tried and not kept

A form of the loop bench that replaced the calibration pair by one held trial, read the second point of the line in the transistor run's own held cycles, and logged the CPU minutes of each stage was built and run, and is not in the design. It saved a third of the bench at tt but none at ss and ff, and it broke the lock check at tt: the trial predicted the lock code with the free ring's code gain (0.217 % a code) where the injected ring gains 0.161 %, so the transistor cycles sat 0.555 code from the calibrated lock code. The landed bench keeps the calibration pair and takes that form's lock check on both decisions (sim/measure.py). Both runs below are `signoff sim signoff/liemdll.toml loop --corner tt` on the present design (schematic, 2026-12-23), on a machine that three other workers' simulations shared, where a transistor loop cycle cost about 0.66 CPU minutes running and 0.33 held. The first ran the calibration pair of 26-cycle trials on commit 83099d4 with the stage log added, and took 74.86 CPU minutes where the same bench took 50.42 on a quieter machine. The second ran commit 641a9e3.

| stage at tt | before (CPU minutes) | after (CPU minutes) | what changed |
|---|---|---|---|
| band choice, 4 free-running ring runs | 2.03 | 1.39 | ring step 4 ps, 50 steps a cycle at 5 GHz |
| fine sweep, 2 ring runs | 2.17 | 1.67 | ring step 4 ps |
| calibration | 43.60 (two trials of 24 injected cycles, run at once) | 16.69 (one trial of 20 injected cycles) | the second point of the line is read in the transistor run's held cycles |
| transistor run | 26.43 (24 held and 10 live cycles) | 29.44 (26 held and 10 live cycles) | 20 held cycles read, then 6 for the return map |
| block fits (filter step) | | 0.20 | new |
| settling run (model) | 0.63 | 0.49 | |
| whole bench | 74.86 | 49.88 | |

The 4 ps ring step moved the free ring's estimate of the lock code from 89.929 to 90.303 at tt, 0.08 % in frequency, which only places the trial. The bench still needs about 0.66 CPU minutes a transistor cycle under this load and runs 33 + 49 cycles of the whole transistor loop, 24 of them held before the release, so it stays above the 30 CPU minutes a corner. A hold of 11 reference cycles is the least that the wrapper's configuration writes leave, and at a 4 ps maximum step a held cycle costs half a running one.

The same commit at ss and ff, run beside the tt run on the same machine:

| stage | ss after | ff after |
|---|---|---|
| band choice | 1.28 | 1.62 |
| fine sweep | 0.68 | 1.67 |
| trial | 16.95 | 24.86, of which a failed held operating point and a 20 ns settle transient |
| transistor run | 21.13 | 33.04 |
| block fits | 0.16 | 0.16 |
| settling run (model) | 0.44 | 0.40 |
| whole bench | 40.64 | 61.75 |

Against the earlier 36.82 at ss and 70.22 at ff, taken on a quieter machine, the bench took 3.8 minutes more at ss and 8.5 fewer at ff, and no corner came within the 30 CPU minutes.


## Tuning, prescaler, divider, standby and model benches against 240 CPU minutes

The sign-off run of `.ci/run` on commit 1e384b1 (2026-12-23, all benches at once on 8 cores) took about 509 CPU minutes against the 240 that the specification allows. The tuning, prescaler, divider, standby and model benches now print cpu_minutes, the user and system time of their finished simulators and builds (children's rusage, as the loop and mismatch benches print it), and log `stage NAME: X CPU minutes` as each stage ends. A simulator that runs across two stages counts in the stage in which it ends, so where a bench runs two at once the stage log says which run may have fallen in it. cpu_minutes leaves out the Python of the bench itself, which at tt in the model bench came to about 4.5 minutes more (below).

Every run below is `signoff sim signoff/liemdll.toml BENCH --corner C` from the schematic, 2026-12-24, on a machine that other workers' simulations shared at a load of about 8 on 8 cores. The before runs are of commit a3bd694, the bench as it was with the CPU print and the stage log added, except the tuning bench at ff, which ran on 5152bac without them and whose CPU time is that of `time` on the whole `signoff sim` (user and system, the bench's Python included). The after runs are of this branch.

### What changed

| bench | change | how the figures are known to hold |
|---|---|---|
| tuning | the runs at code 127 start from 1.3 times the code 0 frequency instead of 1.15 (the rise is 1.37 to 2.01 over the three corners of the sign-off run); the points inside the bands and the drift runs start from 0.9 of their expected frequency instead of the band's code 0 frequency | a guess sets only how long a free run lasts, and the frequency is read over the same edges 2 to 5 |
| tuning | the point near 4.0 GHz, which serves only the duty, is no longer refined by a second run | its first run stays in the duty points; at ff the duty extremes come from band 7 code 127 and band 1 code 0 |
| tuning | the period-shift and pin-slope runs end 0.75 ns after the falling reference edge (3.77 ns) instead of at 1.5 reference periods (6 ns) | the 6 ns runs of the before run at ff, cut at 3.77 ns, gave 0.107 ps and 8.14 mV/ps, which the after run printed |
| prescaler | the search tries 5.0 GHz first as before, then walks the grid of four halvings between 5 and 36 GHz (13 % steps, continued above 36 GHz to the raised ceiling of 81 GHz) up or down from a first guess for each corner and supply, instead of trying the ceiling and bisecting | below 36 GHz the walk ends on the grid point that the bisection gave; above 36 GHz the old search bisected the raised ceilings more finely, so the ff figures there moved to the 13 % grid; the three supply searches now use the same grid instead of one of 28 % steps |
| prescaler | 40 steps a cycle at every frequency instead of no more than 2 ps, which was 100 steps a cycle at 5 GHz and 167 at 3 GHz | only the runs below 12.5 GHz change, since 2 ps was already finer than 40 steps a cycle above it; the 5.0 GHz runs divide at every corner and supply, as before, and at ff every frequency that passed or failed in the after run lies on the side of each threshold that the before run found |
| divider | the sweep over N = 12 to 20 read three periods of each N instead of ten in the after run | every sweep of ten periods in the sign-off run on 1e384b1 and in the before run at ff gave ten equal counts; the specification's check reads ten periods of each N, so the merged bench reads ten again and its divider time is above the after figure |
| divider | the counting run at the ring's bottom (1.2 to 1.8 GHz) runs at a 4 ps maximum step, 140 steps a cycle or more | at ff the ring ran at 1.887 GHz and counted 12, 12, 12 at both steps |
| divider | the free ring runs that choose a band and code for the select runs are shared between the two targets and the counting runs | a free run's frequency does not depend on its length; 14 free runs instead of 19 at ff |
| standby | the wake run ends 20 cycles after wake instead of 24, and the search starts at band 2 code 56 at tt, where it ended, band 1 code 93 at ss and band 4 code 84 at ff (the tuning bench's lock code) | the counts come from the same cycles; tt settles in 10 cycles and ss settled in 15 in its last run, and a node still moving after cycle 16 fails the bench as before |
| model | the noise files are read with a lookup of each name's prefixes instead of a search of every pair of names | the new reader gave the same devices and densities as the old on the files of the before run, about 40 times faster |
| model | two ring runs at a time instead of three, which keeps the bench within two simulators at a time | the runs are the same |

The noise budget's ring was tried with kicks at 12 phases of its cycle instead of 24, which shortens the nine kick runs from 63 to 39 ring cycles and halves the frozen .noise points. Recomputed from the before run's waves and noise files with either half of its 24 phases, the tt estimate was 2.1338 and 2.1334 ps against 2.1336. That replay keeps kicks that came 2 1/24 cycles apart, and the run with 12 kicks, 2 1/12 cycles apart, gave 2.018 ps, with 1.951 ps from the bias and DAC against 2.071 and a kick scatter of 1.1 to 4.5 fs against 2.9 to 8.6 fs, for 0.94 CPU minutes less (11.21 against 12.15). The estimate is therefore not settled in the kick plan, and the kicks stay at 24. The reference path of the noise budget was tried at kicks 10 ps apart instead of 5, on the before run's waves. The mux's share moved to 0.0441 and 0.0554 ps against 0.0501 and the detector's to 0.0111 and 0.0059 against 0.0089, so the spacing stays at 5 ps. A kick tail of 2 cycles instead of 6 moved the tt estimate from 2.1336 to 2.1334 ps, and the tail stays too.

### Figures before and after at one corner

Each bench at ff, except the standby bench, which the sign-off run runs at tt alone, and the model bench, whose noise budget runs at tt alone. Every figure that the bench prints is listed, cpu_minutes aside. A figure that moved is in bold.

| tuning at ff | before | after |
|---|---|---|
| fmin_ghz | 1.8392 | 1.8392 |
| fmax_ghz | 9.6972 | 9.6972 |
| overlap_pct | 65.92 | 65.92 |
| duty_min_pct, duty_max_pct | 47.58, 51.23 | 47.58, 51.23 |
| drift_codes | 3.58 | 3.58 |
| period_shift_ps | 0.110 | **0.107** |
| pin_slope_mv_per_ps | 8.13 | **8.14** |
| lock_band, lock_code | 4, 83.872 | 4, 83.872 |
| code_gain_pct, codes_above | 0.3771, 43.128 | 0.3771, 43.128 |

The period shift is each period's distance from its run's mean, compared between the toggled and the held run, so a shorter run moves the mean. At tt the same change gave 0.033 ps against 0.037 in the sign-off run on 1e384b1, with every other tuning figure equal. The pin slope is the least over the edges in the run, and the 6 ns runs held one more fb edge, at 8.132 mV/ps.

| prescaler at ff | before | after |
|---|---|---|
| fmax_ghz | 40.863 | **40.727** |
| fmax_ghz_600mv | 28.128 | 28.128 |
| fmax_ghz_700mv | 37.872 | **36.000** |
| fmax_ghz_800mv | 41.912 | **40.727** |

The before run passed 40.863 and failed 41.912 GHz at the corner supply, passed 37.872 and failed 39.841 at 700 mV, and passed 41.912 and failed 44.091 at 800 mV. The after run passed 40.727 and failed 46.075, passed 36.000 and failed 40.727, and passed 40.727 and failed 46.075. Each figure moved by less than a grid step of 13 %, down to the grid point below the threshold. At tt the figures were 28.128, 21.977, 28.128 and 31.821 against 28.128, 21.977, 28.128 and 28.128 in the sign-off run, and at ss 19.426, 17.171, 19.426 and 21.977 against 19.426, 17.171, 17.171 and 21.977, where the supply searches' 28 % grid had stopped lower.

| divider at ff | before | after |
|---|---|---|
| ratio_errors | 0 | 0 |
| edge_count_errors | 0 | 0 |
| n1_low_max_mv | 70.1 | 70.1 |
| retime_margin_ps | 47.5 | 47.5 |
| close_margin_ps | 38.2 | 38.2 |
| miss_errors | 0 | 0 |
| control_errors | 0 | 0 |

At tt the divider bench gave every figure of the sign-off run on 1e384b1 (ratio_errors 0, edge_count_errors 0, n1_low_max_mv 72.5, retime_margin_ps 38.5, close_margin_ps 32.0, miss_errors 0, control_errors 0).

| standby at tt | before | after |
|---|---|---|
| band, code, ring_ghz | 2, 56, 4.985 | 2, 56, 4.985 |
| search_runs | 2 | **1** |
| current_ua, leakage_ua | 1.0230, 0.1100 | 1.0230, 0.1100 |
| current and leakage of each of the 16 blocks | | all equal |
| band_nbias_uv, band_vn_uv, band_vp_uv | 195.25, 88.57, 114.45 | 195.25, 88.57, 114.45 |
| wake_cycles (nbias, vn, vp) | 10 (7, 10, 8) | 10 (7, 10, 8) |
| wake_cycles_vn_replica, wake_cycles_vp_replica | 10, 8 | 10, 8 |

| model at tt | before | with 12 kicks, not kept |
|---|---|---|
| jitter_ring_thermal_ps, jitter_ring_flicker_ps | 0.501, 0.040 | 0.501, 0.040 |
| jitter_bias_and_dac_ps | 2.071 | **1.951** |
| jitter_reference_path_ps, jitter_mux_ps, jitter_detector_ps | 0.092, 0.050, 0.009 | 0.092, 0.050, 0.009 |
| jitter_rms_ps | 2.134 | **2.018** |
| relock_cycles | 21 | 21 |
| bandwidth_mhz | 7.866 | **8.290** |

The bandwidth follows the estimated jitter, which sets the bang-bang loop's gain.

At tt the model bench with 24 kicks and the new noise-file reader gave every figure of the before run (jitter_rms_ps 2.134, relock_cycles 21, bandwidth_mhz 7.866).

### CPU minutes

cpu_minutes as the bench printed it, and in brackets the user and system time of the whole `signoff sim`, the bench's own Python included. The sign-off run's figures are the simulators' user time that the prescaler and divider benches logged and the model bench's cpu_minutes, with every bench running at once on 8 cores. The tuning and standby benches printed none there, and the divider stopped at ss and ff on a time step.

| bench | corner | target | sign-off run on 1e384b1 | before | after |
|---|---|---|---|---|---|
| tuning | tt | 8 | | | 12.63 (12.68) |
| tuning | ss | 8 | | | not run |
| tuning | ff | 8 | | (14.69) | 10.26 (10.29) |
| prescaler | tt | 6 | 8.70 | | 4.08 (4.11) |
| prescaler | ss | 6 | 11.03 | | 4.86 (4.89) |
| prescaler | ff | 6 | 12.83 | 10.21 (10.25) | 4.56 (4.59) |
| divider | tt | 10 | 29.50 | | 17.44 (17.49) |
| divider | ss | 10 | | | not run |
| divider | ff | 10 | | 23.06 (23.12) | 17.14 (17.19) |
| standby | tt | 8 | | 7.36 (7.39) | 5.78 (5.81) |
| model | tt | 8 | 15.34 | 12.15 (16.64) | 15.18 (15.41) |
| model | ss | 3 | 2.57 | | not run |
| model | ff | 3 | 3.02 | | not run |

The machine was shared, and its load moved CPU time as much as the changes did in some benches: the model bench at tt ran the same simulations before and after and took 12.15 and 15.18 CPU minutes. The time points that the simulators wrote do not depend on the load. At ff they fell from 54291 to 42187 in the tuning bench, from 106677 to 42663 in the prescaler bench and from 142396 to 86663 in the divider bench, and at tt from 33286 to 28148 in the standby bench. The model bench's Python fell from about 4.5 CPU minutes to 0.2 with the new noise-file reader. The prescaler runs at tt and ss started from the sign-off run's guesses, one grid step low at 800 mV (tt) and 700 mV (ss), and the committed guesses save that run. At ss and ff the model bench runs no noise budget, and its simulations are those of the sign-off run.

### Where the targets are missed

The tuning bench at ff still spends 4.23 CPU minutes on the 16 band ends at a 2 ps step, and the four period-shift and pin-slope runs at 1 ps, which the plan's rule of 200 steps a cycle holds at 5 GHz, write 15164 of its 42187 time points. The divider bench at ff spends about 9 of its 17 minutes on the three runs of the whole IP at 5 and 3 GHz (select, timed and 3 GHz select, about 2.1, 4.9 and 2.0 minutes of wall time alone on the machine), whose reference periods follow the ring's stall and whose 2 ps step is already coarser than 200 steps a cycle. The model bench's relock runs and noise budget took 10.34 and 13.13 CPU minutes in the two runs at tt, of which the nine kick runs of 63 ring cycles and the two reference-path runs of 36 ns are most, and neither the kick plan nor the reference-path spacing could be cut without moving the estimate. None of these was cut further.

## Loop bench with the live start

The loop bench's decks solve with KLU, which gave the default solver's waveforms to 1e-7 V in 27 CPU seconds where the default took 33 (8 ns of the held loop at tt, schematic). Used in every deck, KLU found singular matrices in the operating points and DC sweeps of the tuning and divider benches at ff, the model bench's noise runs at tt and the mismatch bench's DAC steps at tt and ff, which the default solver passes, so the sign-off run of `.ci/run` on commit e0450e1 gave no value for their rows; the other benches keep the default solver. The hold over the logic's writes cost about 4 CPU minutes a run at the 4 ps maximum step. A reference at 1 GHz over the writes cut that, but the faster toggling of the held ring kicked vn by 2 mV, and the runs then drifted for some 20 cycles, so it was not kept. The ring now runs injected from the start while the logic writes (doc/notes/loop-one-sided-lock.md), so those cycles serve as settled cycles of the trials and the transistor run, and a trial lasts 24 reference cycles in all where it lasted 12 held and 26 running.

| corner | sign-off run on 1e384b1 (CPU minutes) | live start, commit 2a76724 (CPU minutes) |
|---|---|---|
| tt | 63.79 | 43.28 |
| ss | 56.15 | 36.74 |
| ff | 83.40 | 63.98 |

The runs on 2a76724 were `signoff sim signoff/liemdll.toml loop --corner C`, the three corners at once beside other simulations on 8 cores (schematic, 2026-12-24). At ff the held operating point fails and a 20 ns settle transient stands in for it, and one trial ran again at a tighter tolerance after a time-step stop, which together add about 15 CPU minutes. No corner is within 30.

The prescaler's 40 steps a cycle without the 2 ps cap did not survive the planted fault prescaler_modulus_sense in the sign-off run of `.ci/run` on commit e0450e1: with the fault the 5.0 GHz run fails, the search goes down to 3.0 GHz, and that run stopped on its time step (with KLU in use at the time), so the bench gave no value and the fault check found no row going from pass to fail. The cap of 2 ps is back, which costs the runs below 12.5 GHz their saving and changes no figure of the unfaulted bench.

In the sign-off run of `.ci/run` at the landing of commit 8f9a724, with KLU in the loop bench alone, the faulted prescaler bench printed a failing figure and the fault check passed. The stop seen before did not come back there, and its cause was not found.

## Loop bench, simulator settings and shorter trials

The loop bench's transistor deck was run for its first 16 ns (four reference cycles) with other simulator settings, from the decks of the sign-off run on commit e0450e1, one ngspice each (2026-12-24). ngspice cuts trtol from 7 to 1 for the whole circuit when XSPICE devices are present, which the d_cosim logic and its bridges are; `set xtrtol` gives it back.

| deck | settings | CPU seconds | time points | result |
|---|---|---|---|---|
| ff | the bench's: gear, reltol 1e-3, 4 ps largest step, trtol 1 | 178.4 | 7162 | ran |
| ff | trapezoidal | 77.7 | 2424 | stopped on its time step at 7.18 ns |
| ff | reltol 2e-3 | 11.2 | | stopped on its time step at 0.566 ns |
| ff | 20 ps largest step | 8.3 | 62 | stopped on its time step at 0.063 ns |
| ff | vntol 1e-5, abstol 1e-10, chgtol 1e-15 | 323.0 | 15157 | ran, slower |
| ff | xtrtol 7 | 20.4 | 383 | stopped on its time step at 1.29 ns |
| ff | xtrtol 3 | 11.2 | 190 | stopped on its time step at 0.566 ns |
| ff | xtrtol 7 and cshunt 1e-18 | 5.2 | 189 | stopped on its time step at 0.566 ns |
| tt | the bench's | 146.6 | 5766 | ran |
| tt | xtrtol 7 | 107.2 | 3683 | stopped on its time step at 14.4 ns |
| tt | xtrtol 3 | 118.6 | 4587 | ran, 19 % less CPU |

Nearly all of the time is the devices' load (163 of 179 s at ff), at 2352 equations. The only setting that ran faster than the bench's stops at ff near the first reference edge, so none is kept. A calibration trial with the logic replaced by fixed sources, which would leave no XSPICE device and trtol at 7, stopped on its time step at 0.578 ns at node ref at tt, so the trials keep the logic.

A trial's injected-edge error moved by at most 0.5 ps at ss and 0.2 ps at tt and ff from cycle 18 to cycle 24 (the trials of the sign-off run on commit e0450e1), and the trials now last 18 reference cycles. At tt the calibrated lock code moved from 59.787 to 59.789.

In the sign-off run of `.ci/run` on commit 022ca75 the loop bench at ff stopped when the free-running ring deck of its lower calibration trial (band 4, code 86) found a singular matrix in its operating point under KLU, at a refbuf node, after the DAC's code inputs were gated for standby. The same deck passes with the default solver. KLU is now named in the closed-loop deck alone, and the loop bench's ring, filter-step and held-loop decks keep the default solver.
