# Loop model against the behavioural loop in ngspice

The settling of the loop model (model/liemdll_model.sv with the present logic, Verilator) was compared at tt with the behavioural loop in ngspice (benches/loop_behavioural.py, the same logic through d_cosim) from the same start: the code 0.2 above the lock code, the ring held for 4 cycles, and the reference 25 ps late at the third framed injection, once at the tracking gain (gain index 9) and once at 1 code a decision (gain index 3). Both logs give, for each framed injection, the ring's own Nth edge less the reference edge.

| run | error at the step (ps) | error one cycle later (ps) | gain index reached at cycle (4, 5, 6, 7, 8, 9) | last cycle outside 3 ps | worst and mean error of the last 16 of 54 cycles (ps) | code less lock code at cycle 54 |
|---|---|---|---|---|---|---|
| ngspice, gain 9 | -25.96 | -1.09 | tracking from the start | 3 | 0.67, -0.02 | -0.003 |
| model, offset 0, gain 9 | -26.88 | -2.30 | tracking from the start | 3 | 0.83, -0.10 | -0.001 |
| model, offset -3.45 ps, gain 9 | -26.88 | -2.30 | tracking from the start | 54 | 4.18, -3.38 | +0.311 |
| ngspice, gain 3 | -23.02 | +2.04 | 6, 12, 14, 19, 32, 33 | 12 | 1.42, +0.55 | +0.044 |
| model, offset 0, gain 3 | -23.11 | +6.02 | 6, 13, 18, 25, 40, not in 54 | 47 | 3.17, +1.64 | +0.108 |
| model, offset -3.45 ps, gain 3 | -23.11 | +6.02 | 6, 15, 23, 33, 46, 47 | 50 | 7.06, -4.04 | +0.233 |

At the tracking gain the two agree: the step is taken up in one cycle, since every injection realigns the ring, and the code moves by less than 0.2 code. With the detector's offset of -3.45 ps the model settles where the detector flips, 3.4 ps early and 0.3 to 0.4 code fast, which the behavioural loop, whose detector has no offset, cannot show.

At 1 code a decision the model takes longer to come down the gain schedule, to gain index 8 at cycle 40 against 32. Three differences account for it. The model's ring moves 0.226 % a code at band 2 code 100 (9.0 ps a code at N = 20, from the tuning table) where the behavioural ring was given 0.17 % (6.8 ps), so each coarse step moves the error a third further and the bang-bang loop limit-cycles longer at each gain. The model's bypassed filter settles with the measured 1.95 ns where the behavioural filter's 10 Ω switch settles in picoseconds, so a code change reaches the ring a little later. The behavioural select opens 15 ps after the ring's fall before the framed edge (the old gated reference), the model's 37.7 ps before the ring's own edge at 5 GHz, which does not change the error while no miss occurs. The detector delay (20 ps against 29.94 ps) is read a cycle later in both.

Runs (model): `python3 -m model.lock --corner tt --start-offset 0.2 --start-gain G --step-ps 25 --step-cycle 3 --cycles 60`, then with a hold of 4 cycles, with the committed tt include and with one generated with `--detector-offset-ps 0`. Runs (behavioural, ngspice): `python3 -m benches.loop_behavioural` and `python3 -m benches.loop_behavioural --gain 3`, which printed locked = 1 by their own test and 9.5 CPU seconds each. All on 2026-12-23, with the logic as it was before the whole controller was merged, started from its parameter presets.

Repeated with the whole controller started from OVERRIDE, which holds the ring for the wake count of 10 cycles rather than 4, the gain-3 runs are the same cycle for cycle. The gain-9 runs start with another phase of the modulator's dither and end with a worst error of 4.26 ps and the code 0.358 fast (offset -3.45 ps), and 1.17 ps and 0.030 (offset 0), over the last 16 of 60 cycles.
