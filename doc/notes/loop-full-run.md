# The whole transistor loop on the present front end

The whole transistor loop ran once at each corner on commit 5c57291 (schematic, 2026-12-24), each corner with `LOOP_FORM=full signoff sim signoff/liemdll.toml loop --corner C --out build/full_C`, beside other simulations on 8 cores. It locked at no corner. tt failed on its decisions, ss on its decisions and its code, and ff on one error of 5.30 ps.

Each run calibrates as the two-run form does, starts 2 codes fast of the calibrated code at 1 code a decision with the reference 40 ps late at the first framed injection, and ends 18 cycles after the gain reaches the tracking gain of 2^-6 code (1/64 code a decision), well before its ceiling of 96 cycles. The lock checks are read over the last 16 of those cycles.

| figure | tt | ss | ff |
|---|---|---|---|
| band, free-running lock code, gain (% a code) | 2, 56.784, 0.381 | 1, 92.812, 0.148 | 4, 83.888, 0.377 |
| calibration trials (code: error in ps) | 59: +8.02, 61: -12.37 | 95: +4.49, 97: -2.45 | 86: +15.64, 88: -5.28 |
| preset code (calibrated lock code) | 59.787 | 96.294 | 87.495 |
| code gain of the injected ring (% a code) | 0.255 | 0.087 | 0.262 |
| locked | 0 | 0 | 0 |
| failed checks | both_decisions, decision_runs | code, decision_runs | error |
| worst error of the last 16 cycles (ps) | 2.75 | 1.16 | 5.30 |
| errors of the last 16 cycles (ps) | +1.06 to +2.75 | +0.42 to +1.16 | -2.95 to +5.30, mean +0.10 |
| early decisions of the last 16 | 0 | 1 | 9 |
| select margin (ps) | 38.58 | 26.46 | 45.26 |
| code offset | -0.236 | -0.642 | +0.423 |
| first error (ps) | +190.03 | +204.20 | +183.06 |
| tracking cycle | 55 | 31 | 38 |
| lock cycles | 72 | 48 | 55 |
| settle cycles | 29 | 24 | 53 |
| final code | 59.785 | 95.855 | 87.871 |
| spur, duty, power | not printed | not printed | not printed |
| CPU minutes | 69.98 | 43.13 | 84.64 |
| wall minutes | 76.4 | 62.1 | 111.6 |

Every figure is printed by the bench or read from the run's loop_cycles.csv and command.log. No cycle of any run missed. The first cycle of each run, and the second at tt and ff, has no select margin, and every later injected edge was timed by the reference, by 19.4 ps or more. The first cycle with a margin read -159.00 ps at tt (cycle 3), -143.12 ps at ss (cycle 2) and -103.92 ps at ff (cycle 3). The logic took over at cycle 8 and made its first step at cycle 14, acting on every second decision while the step was a quarter code or more.

The full form prints no detector flip. Fitted after the runs from cycles 8 on of each loop_cycles.csv by detector_flip of sim/measure.py, it lies at +0.26 ps at tt (early decisions up to +0.06 ps, late from +0.46 ps), +0.51 ps at ss (+0.48, +0.54) and +0.10 ps at ff (-0.05, +0.26), with no decision against it.

## tt

The ring stepped from 61.785 down to 58.785 by cycle 18, where the error crossed zero, and the gain halved at each reversal. At 1/16 code a decision (cycles 36 to 52) the ring was early and the code fell from 60.473 to 59.473. The tracking gain came at cycle 55 with the code at 59.520, below the code at which the edge meets the flip. From there the error stayed between +1.06 and +3.44 ps and every decision was late, so the code climbed 1/64 a cycle to 59.785 when the run ended. The code did not dither about a point, while the DAC code stepped between 59 and 60. Over those 18 cycles the code rose by 0.27 code, which the calibration's slope of 10.2 ps a code puts at 2.7 ps, but the mean error fell only from +2.34 ps (cycles 55 to 58) to +1.56 ps (cycles 69 to 72). The run therefore ended before the integrator reached the flip. Whether a slow drift of the filter nodes after the coarse steps or the line's slope near lock holds it back was not examined.

## ss

The ring stepped from 98.293 down to 94.293 by cycle 20, came back, and from cycle 26 on every error lay within 1.2 ps. The gain fell from 1/4 code at cycle 27 to the tracking gain at cycle 31, one halving a cycle, with the code at 95.621. From there the decisions were late but for cycle 44, with errors of +0.42 to +1.16 ps just late of the flip at +0.51 ps, and the code climbed from 95.621 to 95.855. The code check failed on 95.652 at cycle 33, 0.642 below the calibrated 96.294, and the run of 11 late decisions (cycles 33 to 43) failed the run length. The final code lies 0.439 below the calibration. At code 95.75 the calibration's line predicts +1.9 ps, where the run read +0.86 ps on average, so the injected ring in the live loop sits about 0.3 code away from the frozen trials' line at ss, where a code moves the edge by only 3.5 ps. This is the half-code miss of the two-run form at ss (doc/notes/loop-one-sided-lock.md) seen in the whole run.

## ff

The ring stepped from 89.496 to 88.496 by cycle 14 and the gain halved at the reversals down to 1/16 code at cycle 23. Early decisions then took the code from 88.684 to 87.871 by cycle 36, and the tracking gain came at cycle 38. Over the last 16 cycles the code dithered between 87.871 and 87.918 with 9 early and 7 late decisions and no run over 8, so the decision and code checks passed. The errors followed the modulator's DAC code, which stepped over 87, 88 and 89. Cycles at 87 read -2.95 to -0.05 ps, and the two errors over 5 ps (+5.09 ps at cycle 44, +5.30 ps at cycle 53) came at 89. A code moves the edge by 10.5 ps a cycle at ff, and the DAC filter's time constant there (10.88 ns, R C of the DAC netlist) spans under three reference cycles, so the second-order modulator's three-code dither reaches the injected edge. The settle count of 53 is set by the error at cycle 53. The first calibration trial's held operating point failed, so both trials and the lock run started from a settle transient instead, and the second trial stopped on its time step at reltol 1e-3 and ran again at 5e-4.

## Not done

Nothing in the bench or the circuits was changed, and no run was repeated. The runs did not reach 96 cycles, so whether tt and ss would have reached the flip and dithered there, and how often the ff dither exceeds 5 ps over a longer run, is not known.
