# Calibration on the front end with hysteresis

After the front-end merge (starved stages with hysteresis, three stage-3 copies, refit band banks), the loop bench ran at tt and ss in parallel (runs tt5 and ss5). Both stopped in calibration, because a frozen run was timed by the select.

| corner | band, gain | free-running estimate, tuning bench / in the loop | first trial | second trial |
|---|---|---|---|---|
| tt | 3, 0.335 % a code | 64.05 / 66.20 (4.9634 GHz at code 64) | code 71: -43.6 ps, select margin 87 ps, no miss | code 68.24: timed by the select, five misses, errors from -84 to +57 ps |
| ss | 0, 0.183 % a code | 52.08 / 53.74 | code 58: timed by the select, five misses | not run |

At tt the first trial predicted the lock point at 67.74 with the tuning bench's slope, and the second trial, half a code above it, lost the reference: the error falls more steeply than the free-running slope near lock, and with 13.4 ps a code a cycle (against 7.8 ps on the earlier ring) the modulator's two codes of dither move a cycle by up to 27 ps. The second trial now lies 1.5 codes above the predicted point (run tt6).

At ss the ring never met the reference at code 58, 4 codes above the in-loop estimate. The divider bench puts the select window after the reference at ss (plan:retime-margin), so this stop waits on the retime rework and no bench change can help it.

At ff the held loop's operating point failed on the new circuits (gmin and source stepping, the transient operating point, tighter tolerances, and an operating point first at 25 °C all failed, trouble with node ref), while the same deck converged from the node voltages of the tt solution. The bench now falls back to a 3 ns transient of the held loop from zero, with the supply and the logic levels ramped over 1 ns, and starts the loop from its last point (run ff6).
