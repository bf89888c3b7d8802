# Calibration past 0.5 % at a steep code

The plan (Calibration) asks that the code search end within 0.5 % above N times the reference. The band search ended at the lowest whole code whose 2048-cycle window counted 2050 or more. A count of 2050 or more means the ring runs more than 0.049 % above the target, and a code that counts less runs less than 0.098 % above it, so the search ended between 0.049 % and 0.098 % plus one code's step above the target. With a step above 0.40 % a code no whole code can promise 0.5 %, and the ring moves 0.4850 % a code at ff at 3.0 GHz (band 7) and 0.4855 % with large passives (doc/notes/band-rule.md).

The logic bench failed cold_start_n12 at ff this way. Band 7 moves 0.479 % a code there in the model, code 78 runs 0.050 % above 3.0 GHz and counted 2049 or 2050 with the window's phase, and the search ended at code 79, 3.0158 GHz, 0.527 % above (`python3 -m benches.logic` on commit 5da4f3d, model, 2026-12-24).

## Fix

The successive approximation goes on into the fraction bits once the whole code is found. With the highest slow whole code c - 1 and the lowest fast one c, the search counts c - 1/2 and ends there if it counts fast. Otherwise it finds the lowest fast sixteenth of a code between c - 1/2 and c in three more windows. The modulator runs while these windows count, with the filter still bypassed, so the ring dithers about the fractional code and the count averages it. The integrator takes the fractional code at the handoff.

A code that counted fast still lies more than 0.049 % above the target, so the approach from the fast side stays. The end lies at most 0.098 % plus half a code's step above the target if c - 1/2 counted fast, and 0.098 % plus a sixteenth of a step otherwise, which is within 0.5 % for any step up to 0.80 % a code (0.398 % at 0.6 %). The search is kept to the upper half of the last code so that the nearest whole code, which the DAC holds while the modulator is off in the coarse steps, is still c and runs above the target. Code 1, found when code 0 counts slow, ends whole, since the modulator's output about a code between 0.5 and 1 would clip at code 0.

The fraction costs one window when c - 1/2 counts fast and four otherwise, 2064 reference cycles each, so a search now takes 11 to 22 windows against 10 to 19 before. The longest, a search that retries one band slower, comes to about 45400 cycles by count (the band search testbench's case took 22 windows), within the logic bench's limit of 60000 cycles from the enable to lock, and every cold start of the logic bench locked well inside it.

| corner | counted above the target (%) | DAC code at the handoff above the target (%) | enable to lock, cold starts (cycles) |
|---|---|---|---|
| tt | 0.0807 to 0.2426 | 0.1984 to 0.4991 | 22793 to 29011 |
| ss | 0.0695 to 0.1983 | 0.0972 to 0.3845 | 22811 to 29034 |
| ff | 0.0579 to 0.2883 | 0.1230 to 0.5269 | 22781 to 28994 |

These come from `python3 -m benches.logic` on commit 7795473 (model, 2026-12-24) over the cold starts, the new N and the two overlap cases at each corner, which passed every case at every corner with unknown_outputs = 0. The earlier cold starts locked 20710 to 20791 cycles after the enable. cold_start_n12 at ff now ends at band 7 code 78.5, 0.288 % above 3.0 GHz.

The logic bench now judges a calibration on the ring's mean frequency over the window that counted the code found, and checks that the DAC code at the handoff runs above the target. The band search testbench has cases at 0.55 and 0.60 % a code with the target 0.04 and 0.02 code above code 60, which end 0.53 and 0.59 % above with the whole-code end, and the sequencer testbench calibrates the whole controller at 0.55 % a code, where the whole-code end runs 0.529 % above. tests/test_logic_blocks.py checks that the band search testbench fails on the whole-code end and on a fraction counted with the modulator off, and the sequencer testbench on the whole-code end, and tests/test_logic_loop_bench.py that the logic bench at ff fails cold_start_n12 with the modulator off.

The relock cases from the extreme codes the search selects, with the committed includes' drift (`python3 -m benches.model --relock-only C`, model, 2026-12-24), gave a worst of 13, 10 and 18 cycles at tt, ss and ff both on commit 5da4f3d and on commit 7795473. benches/model.py still takes the whole code as the search's end in first_fast_code, which lies up to half a code above where the search now ends, and the model bench with schematic drift has not been run again.
