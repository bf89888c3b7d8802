# Late first injection in the calibration runs

## What was seen

On the ring with stage 2 doubled and wide band switches, the second calibration trial at ss (`signoff sim signoff/liemdll.toml loop --corner ss`, schematic, band 0, code 111.89) never locked to the reference. Its select rose 4 ps after ref_g at the first framed injection, and 134, 262 and 388 ps after it at the next three. Every edge then had a miss and the errors wandered between -99 and +92 ps. The first trial, at code 114, had its select 4 ps before ref_g at the same edge and was caught. At ff the first trial (band 4, code 105) framed its first injection 1312 ps after the reference and took about ten reference cycles to walk back into lock, and the second trial at code 109 never did.

## Cause

Two things made the first framed injection late.

- The first ring cycle after the restart is long, since n2 has to leave the rail where the held ring left it (doc/notes/divider-start-count.md). A trial near lock has a select margin of 30 to 40 ps at ss, so a first cycle some 40 ps long puts the select after the reference. A ring injected by its own select runs slow by the select path each period, so a frozen trial never recovers.
- At ff the operating point of the held loop fails and the bench settles the held loop in a 20 ns transient from a ramped supply instead. That leaves the DAC filter (20 kohm and 0.8 pF, 16 ns) and the replica's bias filter (50 kohm and 200 fF, 10 ns) far from their preset. vp started at 0.460 V against a settled 0.308 V, so the ring ran near 4 GHz for the first reference cycles.

## Fix

The calibration runs now move the reference 40 ps late at the first framed injection, as the lock run does. The ring restarts on an earlier reference edge, so this shifts only the first injection, and the steady error is unchanged. The loop's initial state now carries the filter preset on vn, vp and the replica's filtered copies whichever way the held loop was settled. With both, the ss trials read -7.41 ps at code 114 and -4.04 ps at 112.65, and the ff trials -32.50 ps at 105 and -9.49 ps at 102.59, every one of them timed by the reference.

The controller's handoff from calibration to injection must still place the restart so that the first injection is not late (plan:handoff-phase in signoff/pending).
