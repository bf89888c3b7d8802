# Band and code search of the standby bench

The standby bench runs at the band and code whose free-running ring lies within 1.5 % of 5.0 GHz, with the code between 16 and 111. It finds them with at most eight runs of the free-running ring, starting from a first guess per corner.

## Failure

With large passives (tt with R 1.2 and C 1.15) the bench stopped with no band and code near 5.0 GHz after 8 runs (schematic, commit 691168d). The old search moved the code by a fixed step per code of the plan, 0.17 %, and on a code beyond the span's edge it moved one band and restarted at code 64. From the tt first guess, band 4 code 72 at 3.049 GHz, it spent two runs on each band.

| run | band, code | GHz |
|---|---|---|
| 1 | 4, 72 | 3.049 |
| 2 | 4, 111 | 3.419 |
| 3 | 3, 64 | 3.462 |
| 4 | 3, 111 | 3.989 |
| 5 | 2, 64 | 4.057 |
| 6 | 2, 111 | 4.637 |
| 7 | 1, 64 | 4.639 |
| 8 | 1, 110 | 5.271 |

Its last run overshot because the ring rises about 0.3 % a code, not 0.17 %, so the one-point step from code 64 went too far. The runs also show the bands 1.14 to 1.17 apart at code 64. The ring does reach 5.0 GHz there, in band 1 near code 90.

## Fix

The search now works on the logarithm of the measured frequency. After each miss it estimates, for every band, the code at which the band reaches 5.0 GHz.

| band has | estimate |
|---|---|
| two or more runs | secant through the two runs that bracket the target, or the two nearest it |
| one run | that run and the mean slope a code of the bands with two runs, 0.3 % a code before any |
| no run | the nearest measured band at code 64, scaled by the mean measured ratio of adjacent bands, 1.2 before two bands are measured |

It stays in the present band while that band's estimate lies in the code span, since the secant needs no band ratio. Otherwise it takes the band whose estimate lies nearest code 64. If no band's estimate lies in the span it runs the span's edge of the band nearest to reaching, and if that run was already made, no band reaches and the bench fails with the nearest band and code. A code slope or band ratio of the wrong sign and a run result that is missing, not a number or not positive fail as well. The run limit stays at eight.

The first guess at tt is now band 2 code 92, where the sign-off run at tt on the present ring ended. The guesses at ss and ff, band 0 code 111 and band 4 code 101, are kept.

## Results

Unit tests with a stub ring (bands 1.15 apart, 0.3 % a code with a bend) converge from band 4 code 72, band 7 code 16, band 0 code 111 and band 2 code 92 in four runs or fewer, and fail cleanly when the ring is too slow or too fast everywhere, on a garbled run result and on a ring that runs backwards.

The bench was run on commit 66d03d2 (schematic, `signoff sim signoff/liemdll.toml standby --corner tt`, with `--at res_factor=1.2 --at cap_factor=1.15` for large passives).

| run | first guess | runs of the search | band, code | ring (GHz) | current_ua | wake_cycles (nbias, vn, vp) |
|---|---|---|---|---|---|---|
| tt | 2, 92 | 1 | 2, 92 | 5.023 | 1.0117 | 10 (7, 10, 8) |
| large passives | 2, 92 | 3 | 1, 88 | 4.998 | 1.0278 | 12 (7, 12, 9) |
| large passives, search only | 4, 72 | 3 | 1, 91 | 5.039 | not run | not run |

With large passives the search ran band 2 code 92 (4.428 GHz) and band 1 code 72 (4.767 GHz) before it ended. The last row checked the old first guess in a scratch copy of the bench with the tt guess set back to band 4 code 72. Its search ran band 4 code 72 (3.049 GHz), band 1 code 55 (4.486 GHz) and band 1 code 91 (5.039 GHz), and the run was then stopped, so it gives no current or wake figure. The bench was not run again at ss or ff. Their first guesses are the points where earlier searches ended, so the new search should stop there after one run, but this has not been checked.
