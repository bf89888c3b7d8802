# Calibration on the front end with hysteresis

After the front-end merge (starved stages with hysteresis, three stage-3 copies, refit band banks), the loop bench ran at tt and ss in parallel (runs tt5 and ss5). Both stopped in calibration, because a frozen run was timed by the select.

| corner | band, gain | free-running estimate, tuning bench / in the loop | first trial | second trial |
|---|---|---|---|---|
| tt | 3, 0.335 % a code | 64.05 / 66.20 (4.9634 GHz at code 64) | code 71: -43.6 ps, select margin 87 ps, no miss | code 68.24: timed by the select, five misses, errors from -84 to +57 ps |
| ss | 0, 0.183 % a code | 52.08 / 53.74 | code 58: timed by the select, five misses | not run |

At tt the first trial predicted the lock point at 67.74 with the tuning bench's slope, and the second trial, half a code above it, lost the reference: the error falls more steeply than the free-running slope near lock, and with 13.4 ps a code a cycle (against 7.8 ps on the earlier ring) the modulator's two codes of dither move a cycle by up to 27 ps. The second trial now lies 1.5 codes above the predicted point (run tt6).

At ss the ring never met the reference at code 58, 4 codes above the in-loop estimate. The divider bench puts the select window after the reference at ss (plan:retime-margin), so this stop waits on the retime rework and no bench change can help it.

At ff the held loop's operating point failed on the new circuits (gmin and source stepping, the transient operating point, tighter tolerances, and an operating point first at 25 °C all failed, trouble with node ref), while the same deck converged from the node voltages of the tt solution. The bench now falls back to a 3 ns transient of the held loop from zero, with the supply and the logic levels ramped over 1 ns, and starts the loop from its last point (run ff6).

## Second trial 1.5 codes fast (run tt6)

With the second trial at 69.24, 1.5 codes above the predicted lock point, the run was again timed by the select. The ring's restart edge came 269 ps after the reference, and at the first framed injection sel opened only 9.7 ps before ref_g while the ring's own edge came 37 ps before it, so the ring's edge passed the mux before the window opened. From there every cycle missed and the errors wandered from -96 to +79 ps, while the ring ran at 198 ps a period, 1 % fast. The first trial at 71 had started cleanly and held a select margin of 87 ps. The select that follows a restart is framed from the restart edge, and a restart that lags the reference by a quarter of a ring period leaves the first window late. Whether a calibration point starts cleanly therefore depends on the restart, which the sequencer's handoff (plan:handoff-phase) and the retime rework must settle; the bench cannot choose its way around it.

## ff after the settling transient

A 3 ns settling transient left the bias short of its start: in the free-running run that followed, the ring's period fell from 1.5 ns to 0.45 ns over 12 ns (run ff6). With 20 ns of settling the ring reached 40 rising edges in the 10 ns after the release, one short of the 41 the frequency measure asks for (a run alone, not through the bench). The free-running run needs a longer window at ff, or the bias a faster start; not done.

The restart is the common thread. In both tt6 calibration runs the ring's edge at the restart came 267 ps after the reference, so the first framed cycle started late. At code 71 the fast ring made up most of it (first framed error +10.5 ps with a select margin of 33 ps, then -85.6 ps and on to -43.6 ps); at 69.24 it did not, the window opened after the ring's own edge, and a frozen integrator cannot recover from that. The second trial now lies 2.5 codes above the predicted point (run tt7). A lock run can recover, since a miss counts as late and raises the code.

## Period-two error at the lock point

The growing alternation of the error in run tt7 comes from the ring, not from the logic (doc/notes/loop-period-two-instability.md). With one band bank moved to fb (commit 843da66) the loop bench at tt chooses band 3 at 0.272 % a code, and the first calibration trial at code 80 was early by 10.67 ps with a select margin of 51 ps (run p2_tt).
