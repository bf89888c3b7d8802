# Relock from standby on the model

The specification asks for the code within 2 DAC codes of its final value 16 reference cycles after the wake from standby, after a 20 °C drift asleep, at every corner. The model bench runs it from the highest and the lowest code that the band search selects, heated and cooled, with the drift per degree from ring runs on the corner's netlist (doc/notes/model-bench.md). The logic bench runs the same cases at 5.0 GHz with the committed drift.

## The count

A cycle counts as relocked only when the ring runs injected and both the integrator code and the DAC code that the ring sees through the filter lie within 2 codes of the final code (the mean integrator code over cycles 301 to 400), and the figure is the last cycle that is not. A trace that is not inside over its last 100 cycles gives no count. model/relock.py makes the count for both benches from the per-cycle trace that tests/rtl/liemdll_loop_tb.sv prints.

The earlier logic bench counted the integrator code alone. At ff on cooling it printed 0: the wake presets the code 3 codes fast (the worst drift of any band over 20 °C rounded up), the ring at 5.0 GHz slows by 2.2 codes from -20 to -40 °C, so the preset lands 0.8 codes above the final code at the first edge of the wake, while the ring was still stopped for the wake count and the first decision came at cycle 13. The ring first ran injected at cycle 11 of that trace, so that case now counts 10 at least, and with the present logic 7.

## Remedy

**Wake without handoff.** A wake from standby finds the ring stopped with sel high and the divider and retime in reset, so it needs none of the handoff that stops a free-running ring after calibration. The sequencer now goes from the bias straight to tracking on a wake without a pending calibration, and counts the bias so that the ring restarts on the edge wake_cycles after sleep fell (the model's wake check allows half a cycle less). inj_en rises with the tracking state and run half a cycle later, as at the end of a handoff. A standby request during the bias of a wake returns to standby at the end of the bias without a run pulse. This saves three cycles: the ring restarts at cycle W + 1 of the trace instead of W + 4, W being the wake count (10, 15 and 7 cycles at tt, ss and ff). tests/rtl/liemdll_sequencer_tb.sv checks the new timing, the states 4, 5, 1, 4 of a wake and the standby during the bias.

**Wake settings.** TIMING stays as the plan reads: the preset toward fast by the worst drift of any band over 20 °C rounded up, and a first step no larger than that or 4 codes. Other settings were tried with the bench's plusargs on the same builds (model, drift from the ring runs of the model bench, 2026-12-23); the worst of the four cases at each corner:

| logic and TIMING | tt | ss | ff |
|---|---|---|---|
| earlier logic, handoff on wake, plan settings | 24 | 42 | 15 |
| wake without handoff, plan settings (the design) | **21** | **39** | **12** |
| no preset, first step 1 code | 17 | 32 | 10 |
| no preset, first step 2 codes | 19 | 32 | 10 |
| no preset, first step 1/2 code | 19 | 39 | 11 |
| no preset, first step 4 codes | 23 | no count, 4 failed checks | 18 |
| ring restart, the least possible count | 10 | 15 | 7 |

Without a preset the code starts on the side that the drift sets, so a first step of a code reaches the final code from up to 2 codes away in one decision and the preset's overshoot is gone; it gives the lowest figures at every corner but approaches from the slow side, which the plan avoids, and with a 4-code step at ss the loop did not settle. Neither setting meets 16 cycles at tt or ss, so the plan's settings stay.

Two further changes were tried and not kept. Skipping two decisions after each coarse DAC change, so that a decision sees a whole cycle of the new code through the bypassed filter (1.95, 3.84 and 1.02 ns), gave 19, 31 and 14 cycles with the plan's settings and would slow every calibration handoff. Halving the step at every decision instead of at every reversal gave 16 at tt with no preset and a 4-code step, but with its reach limited to twice the first step it did not settle from the ss drift of 9 codes nor from several other starts.

## Results

The relock row fails at tt (21 cycles, highest code 112 of band 3, heated and cooled) and ss (39 cycles, highest code of band 1, cooled), and is met at ff (12 cycles, lowest code 61 of band 6, heated), model bench, 2026-12-23. The logic bench at 5.0 GHz with the committed drift gives 17, 30 and 18 cycles (`signoff sim signoff/liemdll.toml logic`, model). The first decision after a wake comes at cycle W + 3, so with the wake count of the standby bench no step size can bring a drift of more than about 2 codes in by cycle 16 at ss, and at tt a drift of 3.9 codes (band 3 at code 112) takes the first two coarse decisions. The wake count is what the figures point to, as the plan's remedy: a low-current bias alive in standby.

## With the nbias keeper

The standby bench with the nbias keeper gives a wake count of 6 cycles at tt, 10 at ss and 5 at ff, against 10, 15 and 7 before (doc/notes/standby-keeper.md), and the includes carry them. The model bench then relocks in 17, 26 and 18 cycles at tt, ss and ff (`signoff sim signoff/liemdll.toml model --corner C` on the state of commit a11f4fe at tt and ss and on commit 8ade8c6 at ff, model, 2026-12-24), worst at the lowest code of band 3 heated at tt, the highest code of band 1 cooled at ss and the lowest code of band 6 heated at ff. The earlier 21, 32 and 20 cycles are from the sign-off run of commit 1e384b1.

Other settings were tried on the model bench's own includes from those runs, with the bench's plusargs for the preset and the first gain index and with the include's wake count changed, one Verilator build each (model, 2026-12-24). The figure is the worst of the four cases, and each row gives the worst case's relock.

| wake count, preset, first step | tt | ss | ff |
|---|---|---|---|
| measured wake, the plan's preset and first step (the design) | **17** | **26** | **18** |
| measured wake, the plan's preset, first step 1 code | 15 | 27 | 18 |
| measured wake, the plan's preset, first step 1/2 code | 18 | not run | not run |
| measured wake, preset 2 codes, first step 1 code | 13 | 21 | 14 |
| measured wake, preset 2 codes, first step 2 codes | not run | 20 | not run |
| measured wake, no preset, first step 1 code | 9 | 17 | 10 |
| measured wake, no preset, first step 2 codes | 9 | 18 | 14 |
| measured wake, no preset, first step 4 codes | not run | 22 | not run |
| wake of 3 cycles, the plan's preset and first step | 14 | 19 | 16 |
| wake of 3 cycles, the plan's preset, first step 1 code | 12 | 20 | 16 |
| wake of 3 cycles, no preset, first step 2 codes | not run | 16 | not run |

The plan's preset and first step are 5 and 4 codes at the highest code at ss, whose drift over 20 °C is 4.0 codes, 3 and 2 codes at tt, and 4 and 2 codes at ff. At ss no setting meets 16 cycles with the measured wake of 10. With a wake of 3 cycles only the start without a preset does, and it approaches from the slow side, which the plan avoids. At tt a first step of 1 code with the plan's preset meets it with the measured wake, and at ff a preset of 2 codes with a first step of 1 code does, or the plan's settings with a wake of 3 cycles. The settings stay as the plan reads, since a change of the wake rule for one corner is the plan's to make. The decision wait is the logic's and was not changed here.

## Without a faster restart

The restart of 3 cycles was not reached (doc/notes/standby-restart.md), so the wake counts of the includes stay at 6, 10 and 5 cycles and the model bench was not run again. Nothing in the circuits, the logic, the model, its includes or the model bench has changed since commit 022ca75, so its sign-off run's relock figures stand, 17 cycles at tt, 24 at ss and 18 at ff (model bench, model with schematic block runs, 2026-12-24). With a wake of 3 cycles the plan's settings gave 14, 19 and 16 cycles on the model bench's includes (above), so at ss a 3-cycle restart alone would still leave the row 3 cycles over, and a further change of the preset, the first step or the decision wait would be needed there. The decision wait is set in the logic and was not tried.
