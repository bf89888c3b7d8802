# Mismatch bench run time and the locked loop

The mismatch bench (benches/mismatch.py) took 23.99 (tt), 15.29 (ss) and 29.02 (ff) CPU minutes in the sign-off run of `.ci/run` on commit 1e384b1, against 15 a corner. On commit 237b5f5 it took 14.13, 9.64 and 13.09, one corner at a time beside other work, and a second tt run of the same commit took 16.28. Every figure here is from the schematic.

## What changed

Every window run of a seed at a band end is the same from the ring's release until tc's source moves, and that start-up was more than half of each decision run (about 500 of 870 ps at the 3.0 GHz end). Each seed now runs it once, a start-up run that stops 20 ps before tc's source moves and writes every node voltage there. Its decision runs and its whole run start at that time, with every node set to those voltages by `.ic`, and the sources shifted to match. The own edge (falling n1 edge 2) comes from the start-up run, which is the same trajectory. ngspice solves the devices' internal nodes at the clamped operating point, so they start from their DC values rather than the transient ones. The free ring's drift, which is subtracted from every phase step, now comes from the free ring restarted in the same way, and the bench fails if the restart moves any of the free ring's falling n1 edges by more than 0.05 ps against the free run in one piece.

The preset runs of the metastability search and the clock-to-early run start from a start-up run that holds the preset, since the latch holds it until the reference edge. The metastability search covers ±0.5 ps about the nominal flip in 12 steps, the same 0.000244 ps as ±2 ps in 14, and may move twice by its own width.

Each seed's bisection takes 5 steps over its ±3.2 ps window (0.2 ps) where it took 6 (0.1 ps). The nominal search keeps 7 steps (0.0625 ps).

The free-running ring runs that find the band ends are sized from the frequencies of the nearest codes on either side in the same band when those are known. They were sized from the slowest run of any band at or above, often the code-0 run, which made the 3.0 GHz end's code search run to 5 ns where 2.4 ns is enough.

The DAC sweep takes 8 substeps a code in its three lowest blocks and 4 in the rest, and 8 in every block at a corner below 0 °C. With 4 everywhere the sweep fell back to gmin stepping at 7, 7 and 3 points of the three lowest blocks at ff (-40 °C, seed 0), where one seed's run took 23.4 CPU seconds against 11.3 with 8 there, and for seed 19 at 18 to 23 points of each of blocks 3 to 7, where it took 76.7 seconds of analysis time against 14.6 with 8 everywhere. At tt 8 substeps in every block took 15.1 seconds for seed 0 against 10.2 with 4, so tt and ss keep 4 above the lowest blocks. The currents at the whole codes agreed within 2.2e-5 LSB at tt and ff (seed 0), and the 20-seed figures at every corner equal those of the sign-off run to the printed digits. Some seeds still fall back at tt (seed 13 took 44.8 seconds against about 10). Since the standby code gates went into the DAC, the sweep falls back at most points, and the tables come from transient runs that hold each code (doc/notes/dac-held-codes.md).

The seeds and their count are as before. The bench now writes a profile of the simulators' CPU time by stage to mismatch.log and the command log, from each ngspice process as it is reaped (sim/spice.py run_counted). It leaves out the bench's own time, so it sums to a little less than cpu_minutes.

## Comparisons

The restart was compared with the bench in one piece on the same circuits at tt, both with 6 steps a seed. The sign-off run on 1e384b1 stood against a run of `signoff sim signoff/liemdll.toml mismatch --corner tt` on the first form of the restart, a working copy before commit 0a0e128 with the preset runs in one piece, the old sizing of the ring runs and 6 steps a seed. Over the nominal flips at both ends and all 23 samples the offsets moved by at most 0.0005 ps and the flip pin skews by at most 0.0002 ps, and the printed figures were the same to four decimals (static_phase_error_ps 7.5598, offset_sigma_ps 1.7021). The restart moved the free ring's falling n1 edges by at most 0.0013 and 0.0033 ps at the 5.0 and 3.0 GHz ends at tt, 0.0014 and 0.0030 ps at ss, and 0.0076 and 0.0054 ps at ff, and the restarted free-run drift differed from the one-piece one by 0.0001 to 0.0014 ps.

The coarser step was compared once, at tt, between that 6-step run and the run on commit 0a0e128. Each sample's offset moved by 0.064 to 0.074 ps either way and its flip pin skew by about 0.05 ps, half of the finer step, as the whole run moves to the middle of the coarser bracket.

| figure, tt | 0.1 ps a seed | 0.2 ps a seed |
|---|---|---|
| static_phase_error_ps | 7.5598 | 7.5444 |
| offset_mean_ps | -2.4535 | -2.4468 |
| offset_sigma_ps | 1.7021 | 1.6992 |
| cpu_minutes | 14.24 | 11.90 |

At ss the samples moved against the sign-off run (one piece, 0.1 ps) by up to 0.087 ps and the static phase error from 9.2133 to 9.1693 ps.

A 0.2 ps bracket adds an error of at most about ±0.15 ps to each sample's offset (the offset moves 1.3 to 1.5 ps per picosecond of skew), about 0.09 ps rms, which adds under 0.01 ps to a sigma of 1.5 to 1.8 ps. The count of 20 seeds leaves a sampling spread of about 16 % on the sigma, about ±0.8 ps on the static phase error at tt, which is far larger than the step and far smaller than the miss against 2 ps, so the count need not change for this bench.

## Figures and run time

From `signoff sim signoff/liemdll.toml mismatch --corner C --out build/mismatch_C` on commit 237b5f5 (schematic, 2026-12-24), the corners one after another, each with two simulators, beside the sign-off run's figures. The printed figures of the runs on 0a0e128 and of the cold-sweep run at ff are the same to every digit.

| figure | tt, before | tt | ss, before | ss | ff, before | ff |
|---|---|---|---|---|---|---|
| static_phase_error_ps | 7.5598 | 7.5444 | 9.2133 | 9.1693 | 8.6581 | 8.5922 |
| offset_mean_ps | -2.4534 | -2.4468 | +4.5398 | +4.5485 | -3.1196 | -3.1125 |
| offset_sigma_ps | 1.7021 | 1.6992 | 1.5578 | 1.5403 | 1.8462 | 1.8265 |
| fast_nominal_offset_ps | -0.1783 | -0.1778 | +5.1660 | +5.1658 | -1.2269 | -1.2263 |
| slow_nominal_offset_ps | -2.0992 | -2.0994 | -0.2008 | -0.2008 | -2.9446 | -2.9444 |
| fast_flip_pin_skew_ps | 0.5870 | 0.5869 | 0.6369 | 0.6368 | 0.4007 | 0.4007 |
| slow_flip_pin_skew_ps | 0.5345 | 0.5345 | 0.7798 | 0.7798 | 0.3396 | 0.3394 |
| clock_to_early_ps | 30.14 | 30.14 | 41.77 | 41.77 | 22.40 | 22.40 |
| metastable_window_ps, slowest_resolve_ps | 0.000244, 58.64 | 0.000244, 62.93 | | | | |
| dac_step_sigma_lsb | 0.1377 | 0.1377 | 0.1156 | 0.1156 | 0.1550 | 0.1550 |
| dac_worst_step_lsb | 0.4915 | 0.4915 | 0.5622 | 0.5622 | 0.4319 | 0.4319 |

The bands, codes, sample ends and pin slope are unchanged. The slowest resolution moved from 58.64 to 62.93 ps because the closest skew of the preset search now lies 0.0014 ps from the old one, where early's delay grows without bound.

CPU time on this machine rises with its load, and the same bench work gave 11.90, 14.13 and 16.28 CPU minutes at tt. ngspice's own analysis time, which counts time waiting for a core, was 59.1 seconds for one DAC deck (ff, seed 0, 8 substeps everywhere) inside a bench run at a load average near 10, and 12.7 seconds for the same deck alone a few minutes later. Every run below had other work beside it, at times seven other simulations on the 8 cores.

| run | commit | load average | tt | ss | ff |
|---|---|---|---|---|---|
| sign-off run of `.ci/run`, every bench at once on 8 cores | 1e384b1 | | 23.99 | 15.29 | 29.02 |
| first restart, 6 steps a seed, preset runs in one piece | working copy | 5 to 7 | 14.24 | | |
| restart, 5 steps, DAC finer in the lowest blocks only | 0a0e128 | 5 to 10 | 11.90 | 8.37 | 16.87 |
| and every DAC block finer below 0 °C | working copy equal to 237b5f5 but for the profile | 9 to 11 | | | 11.91 |
| the same with the CPU profile | 237b5f5 | 3 to 9 | 14.13 | 9.64 | 13.09 |
| the same again | 237b5f5 | 6 to 8 | 16.28 | | |

The ff run on 0a0e128 spent 8.65 minutes of ngspice analysis time on the DAC, of which seeds 10, 13 and 19 took 62 to 71 seconds each with 4 substeps in their upper blocks, which led to the cold corners' finer sweep.

CPU minutes by stage on commit 237b5f5 (profile in mismatch.log):

| stage | tt | ss | ff |
|---|---|---|---|
| ring frequency | 2.08 (17 runs) | 1.60 (15) | 1.69 (16) |
| free run | 0.47 (4) | 0.39 (4) | 0.47 (4) |
| start-up | 0.69 (27) | 0.51 (26) | 0.67 (26) |
| decision | 3.13 (161) | 2.41 (154) | 3.19 (154) |
| whole | 2.34 (25) | 1.53 (25) | 2.38 (25) |
| preset | 0.46 (25) | 0.01 (1) | 0.02 (1) |
| DAC | 4.85 (20) | 3.11 (20) | 4.59 (20) |

The DAC is the largest stage at tt, and about half of each DAC run is the eight operating points, one for each block, which the sweep cannot carry across a change of the upper bits. At tt the bench met 15 minutes in two of three runs and took 16.28 in the third, with the same work, so it does not meet 15 with any margin on a loaded machine. No run has been made inside a whole sign-off run, where every bench shares 8 cores. Three further cuts were not made. A seed's placing run could be dropped by placing its search from the ring edges of its start-up run, about 23 decision runs a corner. Four bisection steps a seed (0.4 ps) would save as many again and add about 0.01 ps to the sigma. The DAC's eight operating points a seed could start from the nominal solution of each block in a deck for each block, which might halve the DAC stage.

## Against the locked loop

In the loop bench, error_ps comes from sim/measure.py edge_errors on ref_g and fb. It is the rising fb edge less the nearest rising ref_g edge at mid-supply for each injected edge, so a negative error means that the ring's own edge came first. The mismatch bench's pin skew is fb less ref_g at mid-supply at the detector's flip, the same quantity with the same sign. Its offset is the phase step that the injection leaves on the ring, positive when the ring is moved earlier. In the loop an injection moves a ring whose own edge came late (error above zero) earlier, so a positive error is a positive correction in the bench's sign, and at the pins the correction of each period is the error itself.

The locked tt transistor loop of the sign-off run on 1e384b1 (two-run form, loop_cycles.csv, the first eight of its ten live cycles, which are the cycles in lock) gave these errors:

| cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| error_ps | +0.3489 | -0.4110 | +1.1341 | -1.4728 | -0.3767 | +2.8788 | -1.4090 | +0.3438 |
| decision | early | early | late | early | early | late | early | early |

Their mean, the loop's correction per period at the pins, is +0.1295 ps (sample sigma 1.42 ps, so the mean of eight is known to about ±0.5 ps). The detector decided early at +0.3489 ps and late at +1.1341 ps, so the loop's flip lies between them.

| run | figure | value |
|---|---|---|
| loop bench, tt, sign-off run on 1e384b1, 4 ps maximum step | mean error of the eight cycles in lock | +0.13 ps |
| loop bench, same run | detector flip, from its decisions | between +0.35 and +1.13 ps |
| mismatch bench, tt, commit 237b5f5, 2 ps maximum step | fast_nominal_offset_ps | -0.1778 ps |
| mismatch bench, same run | fast_flip_pin_skew_ps | +0.5869 ps |

The bench's nominal offset at the 5.0 GHz end lies 0.31 ps below the loop's mean correction, within 1 ps, and the bench's flip pin skew lies inside the loop's bracket of the flip.

The two are not quite the same measure. The loop's error is taken at the pins, while the bench's offset is the whole phase step on the ring, which also holds the difference between the mux's two branches and what the window does to the cycles after it. In the bench that part is the offset less the flip pin skew, -0.76 ps at tt. The loop's correction on the ring, the ring's own period times N less the reference period as doc/notes/loop-reference-spur.md measured it on an earlier ring, needs the lock run's waveforms, which the loop bench does not keep, so it was not measured here. The loop runs at a 4 ps maximum step, at which the bench's earlier comparison moved a seed's flip by up to 1.5 ps and the nominal flip by 0.1 ps (doc/notes/mismatch-bench-retime.md).
