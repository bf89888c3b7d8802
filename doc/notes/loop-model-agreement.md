# Model against transistors on the phase step

## Method

After its eight cycles in lock the transistor run moves the reference 20 ps later. The stepped cycle and the two after it give the return map's slope. From the falling edge after the next reference edge the bench's wrapper holds the integrator and its step at one code a decision, and the logic then turns the modulator off, bypasses the filter and waits a cycle after each step, as it does at that gain. The loop model (model/liemdll_model.sv) runs with the real logic from the transistors' code before the step, with an include that the loop bench writes from its own run: the calibration pair's line about the lock code, its slope a cycle raised by one less the return map's slope, the fitted detector flip and clock-to-early delay, the select margin in lock and the filter's two time constants. Its ring restarts from the reference with the return map's slope of its own error (RETURN_SLOPE). It takes the same 8 cycles in lock, the same step and the same hold. model_error_pct is the rms difference of the per-cycle change of the injected-edge error over the cycles that the first four decisions reach, in percent of the transistors' rms change (sim/measure.py, step_response_error_pct).

## First runs

| corner | model_error_pct | what happened |
|---|---|---|
| tt | 76.15 | the transistors skipped their first decision at one code, the model took it |
| ss | 17.83 | both took the same decisions on the same edges |

Both are `signoff sim signoff/liemdll.toml loop --corner C` on commit 9f6f4ce, with the tracking step of 2^-8 code and the trial code of 88 (schematic and model, 2026-12-24). The tt transistor run of commit 57c5f9b, reanalysed over the ten cycles that four decisions reach, gave 18.9 %.

## Cause

The logic waits after a cycle in which the DAC code changed. Before the hold the modulator dithers the DAC code, so whether the first edge of the hold finds a wait depends on the modulator's phase, which the model does not share. At tt the transistors waited and the model did not, so every later decision fell a cycle apart.

## Fix

The wrapper and the model's bench hold the logic's wait over the first two edges of the hold. The second edge finds no change, since the first took no decision, so both runs decide from the third edge on, and every later wait follows from their own steps. The comparison runs over the twelve cycles from the stepped one. The sign-off run of `.ci/run` on the fixed bench gives the figures in the README.

## Other failures on the way

The first build of the hold stopped under Verilator's lint, which wanted the time comparison in 64 bits (`$time >= 64'(COARSE_PS)` mends it). The first tt run with the hold then failed its own check that the integrator decides every live cycle, since the logic waits a cycle after each coarse step, and its correction check counted those waits as wrong. The live check now ends with the cycles before the hold, and a waiting cycle's decision is judged with its code held (tests/test_loop_bench.py).

## Reanalysis of the recorded runs

The sign-off run on commit 022ca75 gave 25.03 % at tt and 16.55 % at ss, and `signoff sim signoff/liemdll.toml loop --corner ff` on commit b91086a gave 39.26 % at ff (schematic and model, 2026-12-24). The transistor decks of these runs were not rerun. Their transistor cycles and the figures that their model step runs took are in tests/cases/, and the model runs again from them in a few seconds (tests/test_loop_agreement.py), which gives the three recorded figures to 0.01 %.

At tt the transistors' error after the one-code decisions swung 13.6 ps from peak to peak where the model's swung 10.6 ps, and at ff 18.9 ps against 9.7 ps. A gain alone did not close it. The tt model with its ring gain scaled from 0.9 to 1.3 gave 24.43 % at best, and neither a return map fitted over the stepped cycles with its own fixed point nor a gain regressed from the cycles in lock brought tt under 24 %.

## Cause

Two figures of the model's include were not those of the ring at the lock code.

The gain a cycle was the calibration pair's slope raised by one less the return map's slope. Between two injections the ring runs free, so its gain a cycle is the free ring's, which the bench already measures at the codes about the lock code. The two differ by up to 35 %.

The bypassed filter took the time constant of an eight-code rise from code 60, while the step response moves the DAC by one code at the lock code, up and down. The vn of the tt transistor run, read over the step response, settled from the one-code fall more slowly than from the rise, with 38 % of the move made 1.6 ns after the fall against 62 % after the rise. Runs of the filter-step deck of model/filter_step.py with one-code steps at the two codes about each lock code, on the cells.spice of each recorded run, gave a slower fall at every corner. The same deck with the eight-code rise gave 1.4265 ns at tt, as the recorded run did.

| corner | gain a cycle, calibration times one less the slope (% a code) | free ring between the codes about the lock code (% a code) | eight-code rise (ns) | one-code rise (ns) | one-code fall (ns) |
|---|---|---|---|---|---|
| tt | 0.3252 | 0.3697, codes 59 and 61 | 1.4265 | 0.9320, 59 to 60 | 2.2599 |
| ss | 0.4018 | 0.3658, codes 25 and 27 | 2.5964 | 3.0297, 26 to 27 | 3.4516 |
| ff | 0.2736 | 0.3697, codes 86 and 88 | 0.7649 | 0.1077, 87 to 88 | 1.5303 |

The time constants are the slower of vn and vp at 1 - 1/e of the move.

## Fix

The loop bench gives the agreement run's ring the free ring's gain between its runs nearest below and above the calibrated lock code (free_ring_gain_pct), and runs the filter-step deck bypassed from the code below the lock code to the one above and back (bypass_rise_ns, bypass_fall_ns). The include takes the rise as its bypassed time constant, and the model's BYPASS_FALL_TIME gives a falling code the fall. Left at 0, as every other bench leaves it, the model is as before.

| corner | as recorded (%) | free ring gain alone (%) | one-code steps alone (%) | both (%) | both, ring gain doubled (%) | both, ring gain halved (%) |
|---|---|---|---|---|---|---|
| tt | 25.03 | 24.41 | 17.60 | 15.20 | 48.80 | 32.11 |
| ss | 16.55 | 14.60 | 13.77 | 12.68 | 38.22 | 18.43 |
| ff | 39.26 | 33.99 | 32.89 | 23.34 | 52.17 | 44.52 |

These are offline figures: the model (Verilator, 2026-12-24) against the recorded transistor cycles, with the filter-step decks run on the recorded netlists (schematic, 2026-12-24, each deck 12 to 16 s). The loop bench has not run with the fix. The gain is doubled and halved about the lock code.

## Open

ff still misses, by 3.34 points. Its one-code steps cross a carry of the four binary bits (87 is 101 0111 and 88 is 101 1000). The rise to 88 overshoots to 1.24 of its move by 2.4 ns and then falls back, and the fall to 87 first moves 0.59 of its move the wrong way within 0.2 ns. A first-order filter cannot follow either. tt's codes 59 and 60 cross a smaller carry, and ss's 26 and 27 none.

At ss the model with its ring gain halved gives 18.43 %, inside the limit, so there the comparison catches a gain too high by 2 and not one too low. It stands as a listed miss in tests/test_loop_agreement.py.
