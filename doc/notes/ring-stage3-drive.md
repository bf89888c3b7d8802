# Stage 3 and the replica on a fixed light bias

The plan starves stage 3 and the refbuf replica lightly from a fixed bias, sized so that the rising edges of fb and ref_g reach 20 mV/ps at the heaviest operating band at every corner, and leaves the tuning to stage 2 and the two banks. Three attempts were run on the schematic. None kept the tuning rows at every corner, and none came near 20 mV/ps at the 3.0 GHz end, so the ring stays as it was, with stage 3 and the replica starved from the DAC.

## Attempts

Every attempt gave the bias block a pair of fixed outputs, vn_fixed and vp_fixed, and wired the stage-3 copies and the replica's starving gates to them in place of vn and vp. The replica kept its 50 kohm and 200 fF filter and its relock bypass. In each output a copy of the beta multiplier's PTAT current fed a single-fin diode, and a 2-fin device pulled the output to its rail in sleep. The copy was a pmos on pb for vn_fixed and an nmos on the core diode's gate g1 for vp_fixed.

| attempt | stage 3 | fixed outputs | other change |
|---|---|---|---|
| 1 | three copies, as before | 16-fin pmos copy and 8-fin nmos copy, each four times its PTAT branch; vn_fixed 0.414 V and vp_fixed 0.222 V at tt, 0.406 and 0.290 V at ff | none |
| 2 | nine copies (replica left at three) | 48-fin pmos copy and 24-fin nmos copy; vn_fixed 0.590 V and vp_fixed 0.061 V at tt | none |
| 3 | six copies (replica left at three) | 32-fin pmos copy and 16-fin nmos copy; vn_fixed 0.515 V and vp_fixed 0.118 V at tt | DAC base of 60 units instead of 100, to slow the low codes and win back code gain |

Attempt 1 ran the tuning bench (`signoff sim signoff/liemdll.toml tuning --corner C`, schematic, 2026-12-24). The columns marked before are from the sign-off run of commit 1e384b1, except the pin slope, which is from the tuning bench on commit 4e64a0e.

| figure | tt before | tt, attempt 1 | ss before | ss, attempt 1 | ff before | ff, attempt 1 |
|---|---|---|---|---|---|---|
| fmin_ghz | 1.4455 | 2.3225 | 1.2267 | 1.7364 | 1.8392 | 3.263, stopped |
| fmax_ghz | 7.8794 | 8.5619 | 6.0839 | 6.5212 | 9.6972 | 10.768 |
| overlap_pct | 58.18 | 24.56 | 43.50 | -2.00 | 65.92 | |
| duty_min_pct to duty_max_pct | 47.57 to 52.44 | 46.52 to 48.96 | 48.44 to 53.02 | 47.76 to 51.40 | 47.58 to 51.23 | |
| drift_codes | 2.56 | 1.56 | 0.71 | 0.40 | 3.58 | |
| period_shift_ps | 0.037 | 0.013 | 0.117 | 0.182 | 0.110 | |
| pin_slope_mv_per_ps | 7.68 | 9.29 | 7.36 | 8.80 | 8.13 | |
| lock band, lock code | 2, 56.8 | 3, 41.544 | 1, 92.8 | 1, 19.009 | 4, 83.9 | |
| code_gain_pct | 0.381 | 0.2222 | 0.148 | 0.2222 | 0.377 | |
| CPU minutes | | 10.83 | | 10.13 | | about 3 |

At ff the bench stopped with "no band reaches 3.1 GHz". Band 7 ran at 3.263 GHz at code 0, so the range_low row (at most 3.0 GHz) failed, and the ff column gives the band ends that it printed before it stopped (band 0 at code 127 for fmax). At ss the bands no longer overlapped: band 7 reached 2.152 GHz at code 127 and band 6 started at 2.153 GHz. At tt every row held, with a code gain 42 % below that of the ring before. The worst pin slope came from fb at the 3.0 GHz end at both corners (band 6 code 27 at tt and band 4 code 17 at ss), where ref_g rose at 10.9 and 10.2 mV/ps. At the 5.0 GHz end fb rose at 17.7 (tt) and 18.9 mV/ps (ss).

Attempts 2 and 3 were run only as single free-running points on the tuning bench's ring deck (sim/ring.py, 250 MHz reference toggling, 1 ps step, schematic, 2026-12-24), since the points below already break a row. ref_g comes from the replica left at three copies.

| attempt | corner, band, code | GHz | fb (mV/ps) | ref_g (mV/ps) | duty (%) | core current (µA) |
|---|---|---|---|---|---|---|
| 1 | tt, 7, 0 | 2.3227 | 6.3 | 7.9 | 45.76 | 1345 |
| 1 | tt, 5, 31 | 3.6339 | 11.4 | 13.2 | 47.24 | 1469 |
| 1 | ff, 7, 0 | 3.2636 | 10.5 | 13.1 | 45.09 | 1894 |
| 1 | ff, 6, 0 | 3.8975 | 14.2 | 17.4 | 45.08 | 1906 |
| 2 | tt, 0, 0 | 7.7294 | 40.8 | 44.0 | 49.17 | 3090 |
| 2 | tt, 0, 127 | 8.2339 | 54.9 | 44.0 | 50.27 | 3462 |
| 2 | tt, 6, 0 | 4.3710 | 15.6 | 12.2 | 46.55 | 3061 |
| 2 | tt, 7, 0 | 3.8053 | 11.9 | 8.9 | 46.28 | 3044 |
| 2 | ff, 7, 0 | 5.4361 | 19.3 | 15.4 | 45.04 | 4443 |
| 2 | ff, 6, 0 | 6.1341 | 24.3 | 20.3 | 45.07 | 4467 |
| 3 | tt, 0, 0 | 7.4703 | 34.2 | 43.2 | 49.12 | 2083 |
| 3 | tt, 0, 127 | 8.1845 | 52.5 | 43.2 | 50.66 | 2522 |
| 3 | tt, 6, 0 | 3.4426 | 11.0 | 11.9 | 45.74 | 2045 |
| 3 | tt, 7, 0 | 2.8458 | 8.2 | 8.7 | 45.57 | 2030 |
| 3 | ff, 7, 0 | 4.1080 | 13.5 | 14.8 | 44.54 | 2946 |
| 3 | ff, 6, 0 | 4.8592 | 17.5 | 19.5 | 44.49 | 2962 |

| attempt | row that stopped it | other misses |
|---|---|---|
| 1 | range_low at ff (3.263 GHz at band 7 code 0, tuning bench) | band_overlap at ss (-2.00 %); pin slope 9.29 (tt) and 8.80 (ss) against 20 |
| 2 | range_low at tt and ff (3.8053 and 5.4361 GHz at band 7 code 0) | band 0 spans 6.5 % over the codes at tt; fb 11.9 mV/ps at band 7 (tt) |
| 3 | range_low at ff (4.1080 GHz at band 7 code 0) | free-running duty 44.49 % at ff band 6 code 0 (4.86 GHz); band 0 spans 9.6 % at tt; fb 8.2 mV/ps at band 7 (tt) |

## Cause

Stage 3, starved from the DAC into the fb bank, gave much of the tuning and much of the delay at the heavy bands. Once stage 3 is strong enough for the fb bank to load it little, the heavy bands lose that delay and the codes lose their reach. Band 7 at code 0 rose from 1.4455 GHz to 2.32 GHz at tt with three copies on the light bias and to 3.81 GHz with nine, and at ff from 1.8392 to 3.26 GHz with three. Band 0 spanned 58 % from code 0 to code 127 at tt on the ring before (4.99 to 7.88 GHz), 27 % with three copies on the light bias, and 6.5 and 9.6 % with nine and six.

The fb edge follows the drive of stage 3. Three copies on the light bias gave 6.3 mV/ps at band 7 at tt and nine gave 11.9 mV/ps. At 20 mV/ps fb crosses the middle of its swing some 18 ps after it starts, so the fb bank can add little delay at the 3.0 GHz end, and that end would have to come from stage 2 and the n2 bank alone. With two stage-2 copies on the DAC and the present band bank they fall well short, most of all at ff, where even three lightly starved copies leave band 7 above 3.0 GHz. Meeting 20 mV/ps needs a stage 2 that sets most of the period over the whole range, or band loads on fb that a stage of several times the present drive can carry. Either changes the cells or the split of the band load, which is a change of the plan rather than a sizing.

The fixed outputs went off in sleep by construction, but the standby, divider and mismatch benches were not run on any attempt. The probes took about 23 CPU minutes (estimated from the first pair, which was timed), and the tuning runs 10.83 (tt), 10.13 (ss) and about 3 (ff, 92 s of wall time on two processes, not timed) CPU minutes.
