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
