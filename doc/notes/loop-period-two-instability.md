# Period-two instability of the injected ring

On the front end with hysteresis (both band banks on n2, three stage-3 copies, 8-fin hysteresis pair in every starved stage) the whole loop stopped locking at tt. In run tt7 (schematic, old retime and DAC) the DAC code sat at 65 from cycle 7 to 16 and the injected-edge error alternated with growing amplitude, -12.4, +5.3, -15.6, +9.1, -21.4, +15.1, -29.8, +25.1, -43.3, +160.9 ps, until the select lost the reference. Nothing in the logic changed over those cycles, so the ring itself carries the error of one cycle into the next.

## Return map

The map e(k+1) against e(k) was measured in short runs of the whole loop deck (benches.loop.run_loop, integrator frozen, 16 reference cycles, the reference 40 ps late from cycle 9 on to kick the map), driven by a scratch script at tt that is not kept. The slope is a least-squares fit of e(k+1) on e(k) with a drift term, since the filter nodes still settle from their preset, over the cycles from the kick on. All runs are schematic.

| run | ring | corner | band, code | errors after the kick (ps) | slope |
|---|---|---|---|---|---|
| tt7 lock run, cycles 7 to 16 | both banks on n2 | tt | 3, 65 (old DAC) | -12.4 +5.3 -15.6 +9.1 -21.4 +15.1 -29.8 +25.1 -43.3 | -1.13 for e < 0, -1.39 for e > 0 |
| base_c48 | both banks on n2 | tt | 3, 48 | -74.6 +20.5 -63.4 +23.2 -59.7 +30.7 -55.8 | -0.99, a period-two cycle of 85 ps that does not decay |
| base_c50 | both banks on n2 | tt | 3, 50 | -81.5 -14.1 -55.8 -18.7 -45.6 -20.7 -39.0 | -0.72 |
| split_c61 | one bank on n2, one on fb | tt | 2, 61 | -98.8 -54.3 -52.7 -50.2 -48.4 -46.7 -45.7 | +0.01 |
| split_c58 | one bank on n2, one on fb | tt | 2, 58 | -64.6 -14.7 -21.2 -16.5 -16.2 -14.4 -13.7 | -0.15 |
| split_c56 | one bank on n2, one on fb | tt | 2, 56 | -45.5 +10.8 -18.2 +9.3 -11.6 +10.3 -9.9 | -0.66, a period-two cycle of 21 ps that does not decay |

The map is not a line. It is flat while the ring is early by more than the fixed point needs and steep once the ring comes late, so a fixed point near zero error sits on the steep part, which is where the loop must lock.

## Cause

The per-edge times of the frozen runs place the memory in stage 2. The injected n1 edge (the reference, first when the ring is late) falls a fixed 22 to 25 ps after ref_g. The delay from that n1 fall to the n2 rise is what changes:

| ring | e = -45 to -80 ps | e = -8 to -12 ps | e = +10 to +30 ps |
|---|---|---|---|
| both banks on n2, band 3 code 48 and 50 | 78 to 95 ps | 48 to 52 ps | 18.5 to 20 ps |
| one bank on n2, one on fb, band 2 code 56 | 50.7 ps | 43 to 44 ps | 31 ps |

n2 falls in the ring's own half cycle before the injection and is reversed by the injected n1 edge. With both banks on n2 it is the one slow node (a 0.19 to 0.48 V triangle in the free ring at band 3 code 48, against n1 and fb from rail to rail), so the level it reverses from is set by the time since it crossed the stage-3 threshold, and that time is the ring's own timing, that is the error. A ring that was late by e is reversed e earlier in its ramp, gains back about e on the next n2 edge, and the next cycle comes early by about e more than the fixed point: a slope near -1, steeper where the ramp bends. The hysteresis of stage 2 was suspected too, since its device pulls the pmos source down for as long as n2 stays low, but a stage 2 without hysteresis (attempts below) moved its delay by a third of the error all the same, so the unsettled n2 is the main memory.

Moving one band bank to fb (so that n2 and fb each carry half the band load, as on the ring before the front-end merge) lets n2 reach the rail in the free ring (0.05 to 0.62 V at band 2) and makes the map flat for early rings, but n2 still falls only to about 10 % of the supply within the 40 ps that a late ring leaves it, and the step of the stage-2 delay at zero error keeps a period-two cycle of about 21 ps at the lock point.

## Attempts

| attempt | free ring at tt (schematic) | map at tt | other effect |
|---|---|---|---|
| one band bank moved from n2 to fb (commit 843da66) | band 2 code 40 4.69 GHz, code 70 5.21 GHz, n2 0.05 to 0.62 V | slope -0.15 and +0.01 with the ring 15 and 45 ps early, a 21 ps period-two cycle at zero error (split_c56) | tuning at tt meets every range and duty row (below); fb slope at the 5 GHz point falls from 26.0 to 16.4 mV/ps |
| the same with no hysteresis in any stage (replica too) | band 2 code 30 6.18 GHz, code 70 6.69 GHz | not run | tuning across the band falls to about 0.2 % a code, so the frequency floor of ring-n2-floor.md returns |
| the same with no hysteresis in stage 2 only, a hysteresis copy of starved_inv for stage 3 (scratch cell, not committed) | band 2 code 30 4.95 GHz, band 3 code 50 4.89 GHz, n2 0.01 to 0.61 V | slope -0.47 with the ring 20 ps early (band 3 code 57), -0.12 and -0.02 at 45 and 50 ps early | none; the stage-2 delay after the injection still moves by a third of the error, so the hysteresis of stage 2 is not the main memory |

The tuning bench on commit 843da66 (`signoff sim signoff/liemdll.toml tuning --corner C`, runs split_tt, split_ss and split_ff, schematic) keeps every range and duty row, against 010b037 in ring-design.md:

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 2.013 | 1.881 | 2.071 |
| fmax_ghz | 7.763 | 5.884 | 9.634 |
| overlap_pct | 58.8 | 36.51 | 68.93 |
| duty_min_pct, duty_max_pct | 47.65, 52.67 | 48.32, 53.70 | 48.78, 52.55 |
| drift_codes | 3.07 | 1.01 | 4.12 |
| period_shift_ps | 0.030 | 0.194 | 0.072 |
| fb slope near 5 GHz, near 3 GHz (mV/ps) | 16.4, 7.7 | 18.6, 7.1 | 16.5, 6.7 |

The fb pin slope at the 5 GHz point falls from 26.0, 22.3 and 35.0 mV/ps, since fb now carries half the band load, while ref_g stays at 22 to 37 mV/ps, so the two pins of the detector no longer have the same edge.

## Loop bench on the ring with one band bank on fb

`signoff sim signoff/liemdll.toml loop --corner tt` on commit 843da66 (run p2_tt, schematic): band 3 at 0.272 % a code, calibration trials at codes 80 (-10.67 ps) and 81.52 (-20.41 ps), calibrated lock code 78.337. The lock run reached the tracking gain at cycle 20 and ran 37 cycles with no miss, every injection timed by the reference (least select margin 20.6 ps) and the code within 0.17 of the calibration, but the error over the last 16 cycles alternated between +17.3 and +22.2 ps and -13.5 and -17.9 ps (slope of the map -1.01 about a fixed point near +2.6 ps), so locked = 0 on the error check alone (worst 22.17 ps), at 48.35 CPU minutes. The cycle no longer grows as in run tt7, where the select lost the reference, but it does not decay. No ref_spur, duty or power is printed, since the loop did not lock. The ss and ff loop runs on this commit were stopped after calibration had started, to free processes for the map runs, and have no figures.

A frozen run at ss (band 0 code 28, 55 ps early, split_ss_b0_c28) gives a flat map (slope -0.01), as at tt on the early side; at code 22 (split_ss_b0_c22) the select opened after the reference from the first cycle and every cycle missed, so it is no measure.

## Still open

The slope at the lock point is not below 0.5 at tt on any circuit tried, so the instability is not removed. At zero error the ring that came late leaves n2 about 40 ps past the stage-3 threshold when the injected edge reverses it, and n2 needs about 35 ps to fall from mid-supply to 10 % of the supply even with half the band load. A late ring therefore always reverses n2 early in its ramp. What is left to try, in order:

1. A slower n1, for example a heavier mux or a starved mux. The time that a late ring leaves n2 is the mux delay plus the stage-3 delay less the error, so every picosecond of mux delay is a picosecond of settling for n2 and for fb.
2. Less band load on n2 than on fb (a third and two thirds), since fb has three drivers and settled in 17 to 27 ps in the free ring. It costs more pin slope.
3. A detector offset that holds the lock point on the early side, where the map is flat. The plan's lock criterion (every error within 5 ps) leaves little room for it.

## Cause found: the band switches and stage 2

Per-edge times of frozen runs on a scratch copy with stage 2 doubled (tt, band 4, code 81, schematic) showed that for a late ring n2 still sat at 93 to 113 mV, and n1 at 607 to 616 mV, when the injected n1 edge came, against 0 and 709 mV for a ring 41 ps early. n2 fell with a tail of about 20 ps time constant. The tail is the band loads settling through their 6-fin switches (about 5.3 kohm a fin at tt, so 20 to 200 ps for the loads in use), so a node reversed soon after its crossing still held its load's charge from the cycle before.

| run (frozen, kicked 40 ps at cycle 7, schematic, tt) | errors after the kick (ps) |
|---|---|
| split ring, band 3 code 77 | +163.7 (select-timed), -14.5, +18.3, -14.4, +24.9, -9.9, +23.1 |
| stage 2 doubled, band 4 code 81 | +18.9, -12.0, +15.5, -6.7, +16.4, -3.8, +16.9 |
| stage 2 doubled and band switches six times wider, band 2 code 88 | +14.8, +0.5, +13.1, +7.0, +13.2, +10.1, +13.8, decaying |
| stage 2 doubled and band switches six times wider, band 1 code 46 | +15.1, -0.5, +13.5, +6.1, +13.6, +9.1, +14.2, decaying |

The fixed point drifts in these runs because their filter preset was interpolated and not settled. A mux with 8-fin data devices and a third of the band load on n1 were also tried. The first ran far slower than the target at every code tried, and the second lost the reference from the first cycle, since the select came after it.

The design now has stage 2 doubled and band switches six times wider. `signoff sim signoff/liemdll.toml loop --corner tt` on that commit (schematic, 34.0 CPU minutes) chose band 2 by the code-112 rule, calibrated at 89.36 and ran 31 cycles. It reached the tracking gain at cycle 14. Over the last 16 cycles it had no miss, every injection was timed by the reference (least select margin 42.6 ps) and the worst error was -2.94 ps. It failed only the code check, because the loop settled at 91.30, 1.94 codes from the calibration. The two calibration trials lay half a code apart (94 and 93.53, errors -25.9 and -23.3 ps), so the line through them was poor. The second trial is still placed 2.5 codes above the first one's prediction. That offset was needed only while a trial near lock was timed by the select. The tuning bench at tt on the same commit gave fmin 1.438 GHz, fmax 6.738 GHz, overlap 55.2 %, duty 49.1 to 53.8 %, drift 1.63 codes, period shift 0.03 ps and pin slope 8.61 mV/ps. The ss and ff tuning runs were started in the same build folder at the same time and left no figures, and the loop was not run at ss or ff.

## Every corner on the present ring

With the calibration fixes of doc/notes/loop-calibration-start.md and 36-cycle trials (doc/notes/loop-filter-settling.md), `signoff sim signoff/liemdll.toml loop --corner C` on the present ring (schematic) gave the following. No lock run showed the period-two cycle.

| corner | band, calibrated code | lock run | last 16 cycles | verdict |
|---|---|---|---|---|
| tt | 2, 91.144 | 55 cycles, tracking gain at cycle 38 | no miss, least select margin 42.38 ps, errors within 2.63 ps, code 0.157 from calibration | locked, 69.7 CPU minutes |
| ss | 0, 111.034 | 62 cycles, tracking gain at cycle 45 | no miss, least select margin 29.73 ps, errors within 1.48 ps, code 0.532 from calibration and still climbing | not locked, code check alone, 54.8 CPU minutes |
| ff | 4, 101.597 | stopped at cycle 42 by the 90-minute limit of `signoff sim` | tracking gain from cycle 31, code 101.47 to 101.57 | no figure |

At ss the decisions over the window read late for errors down to -1.48 ps, so the loop climbs until the error reaches the detector's flip point, and at 2.5 ps a code (the slope of the two ss trials) that is more than half a code above the zero-error code. The cause is the detector's systematic offset (plan:systematic-offset), not the ring.
