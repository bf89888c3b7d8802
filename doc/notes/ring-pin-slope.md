# Pin slope at the slow operating end

The target is 25 mV/ps from 20 to 80 % of vdd on the rising edge of fb and of ref_g at every corner and at both operating band ends. The tuning bench prints the worst of both pins over the points near 3 and 5 GHz (pin_slope_mv_per_ps). ref_g meets it everywhere, since its replica stage is driven from a sharp inverter in refbuf. fb misses it at the point near 3 GHz, where n2 is a slow ramp across the hysteresis of stage 3.

| run (schematic) | tt | ss | ff | worst point |
|---|---|---|---|---|
| first cut, 45-fin starving, 6-fin hysteresis, 3.2 x band loads (not committed) | 16.9 | | | fb, band 7 code 41 at tt |
| commit 888e94b | 19.6 | 13.9 | 29.8 | fb, band 7 (tt), band 5 (ss) |
| commit 1179d45 | 19.4 | 12.9 | 29.7 | fb, band 7 (tt), band 6 (ss) |
| commit 010b037 (final) | 18.6 | 11.2 | 28.8 | fb, band 7 at every corner |

The fb rising edge is regenerative. While fb is low, the hysteresis device holds the source of the stage-3 pmos down, so when n2 falls through the trip point the pull-up first recharges that node through the starving device. The edge therefore follows the starving current and the pace of n2, not the size of the stage. Three attempts, scratch runs of the free-running ring at tt band 7 code 42 and ss band 5 code 41 (fb slope in mV/ps, schematic):

| attempt | tt | ss | other effect |
|---|---|---|---|
| 1179d45 as committed | 19.4 | 14.1 | |
| five stage-3 copies instead of three (earlier cell, tt band 7 code 0) | 14.9 | | against 14.2 with three, 40 % more core current |
| hysteresis devices of 14 fins instead of 8 | 21.6 | 15.2 | top band at ss falls to 4.97 GHz |
| pmos hysteresis device cut to 1 fin | 13.4 | 11.3 | the frequency floor returns (band 7 code 0 at 3.07 GHz, tt) |
| inverter devices of 20 and 16 fins instead of 30 and 24 | 19.4 | 13.9 | top band at ss 5.41 GHz |

The best figure at ss is 13.9 mV/ps (commit 888e94b); the final front end gives 18.6 at tt, 11.2 at ss and 28.8 at ff, its slow end now lying at the heaviest band at every corner. At the point near 5 GHz fb reaches 26.0 (tt), 22.3 (ss) and 35.0 (ff), and ref_g 26.3 or more everywhere. A steeper fb at the slow end needs a stage 3 that is less starved than stage 2. With one cell for both that needs a second starving bias, which the ring's ports do not carry, or a lightly starved pin driver behind a one-copy receiver, which adds two inversions to the loop and costs the top band at ss. Both are a change of the cell list or the ports, so they are left to the plan.

With one band bank moved to fb (commit 843da66, doc/notes/loop-period-two-instability.md) fb carries half the band load, and the tuning bench at tt (run split_tt, schematic) gives 16.4 mV/ps at the point near 5 GHz (band 2 code 54) and 7.7 mV/ps at the point near 3 GHz (band 5 code 31), with ref_g at 35.4 and 31.3 mV/ps.
