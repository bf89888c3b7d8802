# One-sided detector in lock at ss and ff

In the sign-off run of `.ci/run` on commit 1e384b1 (schematic, 2026-12-23) the loop bench's eight transistor cycles in lock at ss held every injected-edge error between -1.33 and +0.08 ps and at ff between -1.91 and +0.02 ps, with the code within 0.11 of the calibrated lock code and no miss, but the detector decided early in all eight. The check on both decisions, new in this bench, therefore printed locked = 0 at both corners, where the old check would have passed them.

The cause is the detector's offset. The calibration pair places the lock code where the injected-edge error crosses zero, while the loop settles where the detector flips, which at ss and ff lies about a picosecond above the errors seen. At the tracking gain of 1/64 code a decision the eight cycles move the code by only 0.125 code, which cannot reach the flip. The settling run (model) locked at both corners, since its detector has no offset.

The fix is to take the detector's flip from the bench's own runs into the calibration and the settling run, which the one-trial bench tried (doc/notes/signoff-run-time.md) and which is not in the landed bench. The rows stand in signoff/pending.

## Verilator build in the unit tests

In one CI run of the unit tests a Verilator build of the loop testbench ended with no binary, an empty stderr and a compile log that showed no error, and the same test passed when run alone. A second CI process was still running in a clone of the same path at the time, which may have caused it; that was not confirmed. model/lock.py now makes such a build once more from a clean folder and still fails if the second build fails the same way. The retry has no unit test.
