# One-sided detector in lock

## Failure

In the sign-off run of `.ci/run` on commit 1e384b1 (schematic, 2026-12-23) the loop bench's eight transistor cycles in lock at ss held every injected-edge error between -1.33 and +0.08 ps and at ff between -1.91 and +0.02 ps, with the code within 0.11 of the calibrated lock code and no miss, but the detector decided early in all eight. The check on both decisions therefore printed locked = 0 at both corners, where the old check would have passed them.

## Cause

The calibration pair places the lock code where the injected-edge error crosses zero, while the loop settles where the detector flips, a few tenths of a picosecond away. The eight cycles started at the tracking gain of 1/64 code a decision, which moves the code by only an eighth of a code, so the run could not reach the flip. A second cause sat under the first. The transistor runs started from a held operating point with the filter nodes forced to their running values, and the ring was held stopped over the 12 reference cycles of the logic's configuration writes. The start kicked vn by about 3 mV, which returned through the filter resistor with a time constant of some 7 reference cycles at ss, so every run drifted by 1 to 2 ps over its last 20 cycles and a loop at the tracking gain could not follow it.

## Fix

The transistor run now seeks the flip itself. Its integrator is held for 12 injected cycles, then runs from 1/32 code a decision, and must reach the tracking gain by itself within 12 cycles before the eight judged cycles. The wrapper runs the ring injected at the rounded preset from the start (a live start) with the filter resistor bypassed until the logic's own run rises, so those 12 cycles settle the running ring and the start's kick dies in the bypassed time constant (1.4 ns at tt, 2.5 ns at ss). The calibration trials start the same way and last 24 reference cycles.

Runs of `signoff sim signoff/liemdll.toml loop --corner C` (schematic, 2026-12-24, beside other simulations on 8 cores):

| attempt | tt | ss | ff |
|---|---|---|---|
| reference over the writes at 1 GHz, seek from 1/16 code | the start kicked vn by 2 mV and the run drifted; 11 late decisions in a row at the tracking gain | not judged | not run |
| held ring over the writes, seek from 1/16 code | tracking gain reached at cycle 17, after the judged cycles began | both decisions, but 0.592 code below the calibration, having followed the start's drift down | not run |
| live start with the resistor bypassed, seek from 1/16 code | locked, spur -40.11 dBc | frozen errors settled within 0.5 ps by the 9th cycle; seek overshot to 0.814 code below and reached the tracking gain at cycle 16, since the filter's lag at ss is some five cycles | not run |
| live start with the resistor bypassed, seek from 1/32 code (commit 2a76724) | locked, worst error 1.88 ps, spur -46.31 dBc | dithers about the flip at +0.50 ps with both decisions, but reaches the tracking gain at cycle 18 and settles 0.501 code below the calibration | locked, worst error 2.65 ps, spur -44.70 dBc |

ss therefore still fails, by a cycle count and a hundredth of a code. The calibrated lock code is where the error crosses zero, and the detector flips at +0.50 ps at ss, where a code moves the error by only 3.5 ps.

A next form of the bench judges the code against the calibration's line at the fitted flip (the lock code less the flip over the line's slope) and gives the seek 20 cycles. At ss (commit 05adf84, which is not in this state and has run at ss alone) it reached the tracking gain at cycle 18, its code stayed within 0.340 of the flip's code of 96.15, and it locked with both decisions, a worst error of 1.04 ps, a spur of -29.97 dBc, duty of 45.69 to 52.25 % and 1.219 mW, in 54.80 CPU minutes. It has not been run at tt and ff or in a sign-off run.

## The slow corner in band 0

The code check now takes the calibration's line at the fitted flip, the seek stays at 12 cycles, and the band search tries bands at code 88 (doc/notes/band-rule.md), so ss takes band 0 at code 26.3, where a code moves the injected ring 0.269 % against 0.087 % in band 1. The ss transistor run then reached the tracking gain at cycle 6 and locked with its code 0.006 below the flip's, a worst error of 1.86 ps, a spur of -29.48 dBc and a duty of 47.13 to 53.96 % (`signoff sim signoff/liemdll.toml loop --corner ss` on commit 9f6f4ce, schematic, 2026-12-24, 41.02 CPU minutes). tt locked in the same state with a worst error of 3.42 ps, a spur of -44.19 dBc and a duty of 45.42 to 52.09 % (47.43 CPU minutes). The ff run of that state was stopped before its transistor run to free the cores for the sign-off run.

## Fitted settling run

The settling run's behavioural detector, select and filter now take the figures measured in the same bench: the detector's flip from the live transistor cycles' decisions and errors, the clock-to-early delay and the select delay from the transistor waveforms, and the filter's time constants from two steps of the DAC filter run beside the calibration. At ss they were a flip of +0.50 ps, 66.0 ps from ref_g to early, 77.8 ps from the fb fall to the select's opening, 21.0 ns with the resistor and 2.5 ns bypassed, where the earlier settling run had no offset, 27 and 22 ps and 10 ps. The settling run locked at all three corners with them.

## Verilator build in the unit tests

In one CI run of the unit tests a Verilator build of the loop testbench ended with no binary, an empty stderr and a compile log that showed no error, and the same test passed when run alone. A second CI process was still running in a clone of the same path at the time, which may have caused it; that was not confirmed. model/lock.py now makes such a build once more from a clean folder and still fails if the second build fails the same way. The retry has no unit test.
