Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirement and the plan. A second review of the plan followed, again by reading and arithmetic with no simulation. Each finding below is a concrete case that breaks the plan, with the fix that the design now carries and the test or run that covers it. Where that test does not exist yet, the row says so, and the item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The detector saw the ring's edge through a buffer that the mux did not, and the reference was a sharp edge against a slow starved node, so the ring's edge led by about 10 ps at balance (static error 10 ps, spur -26 dBc).
     - high
     - The detector takes clock and data from the two mux pins through identical buffers with equal loads, and the reference reaches its mux pin through a replica of the third ring stage.
     - mismatch bench, nominal_offset_ps with no mismatch at both band ends (above the 0.3 ps budget, pending); loop bench, ref_spur_dbc
   * - R2
     - With sel low the mux pull-up depended on the reference level, so the ring's period moved with the reference (1 ps step, -30 dBc).
     - high
     - The mux's reference branch is cut at both rails by sel and selb, with its inner nodes clamped while it is off.
     - tuning bench, period_shift_ps over every cycle with the reference toggling and sel low
   * - R3
     - Binary-weighted band loads give equal period steps, so the top bands did not overlap and N = 18 fell in a gap at ss.
     - high
     - Seven thermometer-decoded loads with equal frequency ratios.
     - tuning bench, overlap_pct over all seven junctions at each corner
   * - R4
     - A single flop on n1 cannot end the select, and a crossover of sel and selb left a runt on n1.
     - high
     - sel is set on a rising edge of n1 and cleared on the next falling edge, selb is the primary output, and the clock-to-output delay stays below two stage delays less 15 ps at ss.
     - divider bench, n1_low_max_mv and edge_count_errors at 3 and 5 GHz (met at every corner) and retime_margin_ps (0.0 ps at tt and -19.8 ps at ss against 15 ps, pending)
   * - R5
     - An early reference (ring slow) is neither injected nor flagged, and the loop slips without tripping loss of lock.
     - high
     - The loop approaches lock from the fast side, and a window-miss flop reports a reference that came before the select.
     - the miss flop is in the retime block and the logic treats a miss as late; divider bench miss_errors; logic bench miss_blanking and loss_by_misses; model bench relock_cycles from the highest and lowest codes the search can select, heated and cooled, with the model's one-sided window and miss (relock misses 16 cycles at ss and ff, pending); the model's miss_when_slow check in every logic bench case
   * - R6
     - A constant-gm bias drifts the ring by 30 to 60 codes per 20 °C at a fixed code.
     - high
     - A temperature-compensated DAC reference, the filter resistor bypassed in relock, and no reliance on the held filter voltage through standby.
     - tuning bench, drift_codes; the model relock is pending
   * - R7
     - A fixed gear shift, the tracking gain and a 16-decision loss-of-lock rule contradict each other, so loss of lock fires after every wake.
     - high
     - The gain starts at 8 codes and halves at every reversal down to 2^-6; the run-length test is blanked above the tracking gain.
     - logic testbench (tests/rtl) for the gain schedule; logic bench around the model (benches/logic.py), cases loss_by_misses, loss_by_run and miss_blanking at tt, ss and ff
   * - R8
     - A band kept from a trial at mid code cannot reach a target in the overlap, so calibration fails for several N.
     - medium
     - Bands are tried near the top code and the search steps one band on a railed code.
     - logic bench, cases cold_start_n12 to cold_start_n20 and overlap_bandB_above and _below at tt, ss and ff; tests/rtl/liemdll_band_search_tb.sv
   * - R9
     - The band search runs the ring at its top band, beyond the divider's speed.
     - medium
     - The divider is sized for 1.1 times the ring's top frequency at each corner.
     - divider bench, ring at band 0 and code 127
   * - R10
     - A 40-cycle transistor loop cannot settle from a preset error of a code at the tracking gain, and would take about 37 CPU minutes a corner.
     - medium
     - The loop bench presets the code from block runs made in the same run, a free-running sweep refined by two closed-loop runs with the integrator frozen, presets the filter nodes and logs code, decisions and CPU time.
     - loop bench, its calibration pair, per-cycle tables and cpu_minutes; the start from a preset 0.05 code from lock was replaced by the start of finding F4, and the whole transistor run, 55 to 100 CPU minutes a corner, by the two-run form (settling run on the model, ten transistor cycles started in lock)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - Injection is enabled after calibration at an arbitrary phase. A select that opens while the reference is high reports a miss, and the ring recovers too little phase a cycle to avoid four misses in 16 cycles.
     - high
     - After calibration the ring is stopped with sel high and restarted with the divider on a reference edge, as on wake. The transistor loop already starts this way.
     - logic bench, cases handoff_phase_0 to handoff_phase_7 at tt, ss and ff, which found inj_en rising before run fell (doc/notes/logic-handoff-injection.md); tests/rtl/liemdll_sequencer_tb.sv
   * - C2
     - A band chosen at code 120 can leave the final code at 119, with no room for a 20 °C drift or the wake preset toward fast.
     - high
     - Bands are tried at code 115 or lower, and the bands are designed for at least 20 % overlap at every corner.
     - tuning bench, overlap_pct; the band search and the relock row from the highest and lowest codes are pending
   * - C3
     - The relock count from wake leaves out the restart of the bias and DAC, which no bench measures.
     - high
     - The wake transient of bias, DAC and filter is measured at each corner and enters the model.
     - model bench, the wake count of bias, DAC and filter alone in the include of each run; standby bench wake_cycles at every corner
   * - C4
     - A ring slow beyond the select window at ss gets a decision of the wrong sign, because ref_g follows sel when the reference is already high.
     - high
     - A miss forces the decision to late, no gate stands in the reference path, and the miss count is blanked during relock.
     - logic testbench (miss forces late); divider bench, retime_margin_ps; logic bench, case miss_blanking, and the planted fault lock_detect_no_blanking that it catches
   * - C5
     - refgate regenerated the reference edge after the replica stage, so the mux saw a fast edge on ref_g against the ring's slow edge on fb.
     - medium
     - The gate is gone, and the replica of the third stage at the end of refbuf drives the mux pin (finding F1 of the later review).
     - mismatch bench, with ref_g driven through refbuf and fb through the ring's stage-3 copies

Review of the first transistor loop
-----------------------------------

The first transistor build locked at tt only. Its netlists, benches and sign-off figures were read, with short runs of single blocks at tt, and the findings below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The reference was gated before the replica stage, so with the reference already high ref_g followed the select by clock-to-output, the gate and a stage delay (79.6 ps at ss against 59.8 ps for two stage delays). At ss the injection was timed by sel and the detector read early every cycle.
     - high
     - No gate stands in the reference path. The mux's reference branch, cut at both rails by sel and selb, is the gate, and the select devices are sized for clock-to-output.
     - divider bench, retime_margin_ps at every corner; loop bench, the select-timing condition of the lock verdict (tests/test_measure.py, test_lock_rejects_a_select_timed_injection)
   * - F2
     - The mux pins were slow (band banks on fb and ref_g, 168 fins of mux gate on each pin, about 10 mV/ps), so a 2-fin pdbuf input gave 2.15 ps sigma and the static phase error was 10.9 ps.
     - high
     - No band load on ref_g, the third stage and its replica sized for the pin load, small mux data stacks, and pdbuf inputs sized from the offset budget. Both banks went on n2, and one came back to fb after finding L1.
     - tuning bench, pin_slope_mv_per_ps (below the 25 mV/ps target at the 3 GHz end, pending); mismatch bench through refbuf and the stage-3 copies
   * - F3
     - The DAC's 1-fin LSB mirror sat in weak inversion, so a step had 7 to 10 LSB sigma over 40 seeds and went backward in about half of them.
     - high
     - A segmented DAC, three thermometer and four binary bits, each bit or segment one stack of series devices in moderate or strong inversion.
     - mismatch bench, dac_step_sigma_lsb and dac_worst_step_lsb from benches/dac.py over the same seeds, each table from transient runs that hold every code for 100 ns through the standby code gates (tests/test_dac.py, tests/test_dac_table.py, doc/notes/dac-held-codes.md)
   * - F4
     - The lock run started 0.05 code from lock at 1/32 code a decision, so its span test could not fail, and the verdict passed a select-timed injection and misses.
     - high
     - The lock run starts 2 codes fast at 1 code a decision with a reference phase error, and lock needs no miss, reference-timed injection, every error within 5 ps, the tracking gain and the code within half a code of calibration. Spur, duty and power come only from a locked run.
     - loop bench at every corner, whose settling run starts 2 codes fast at 1 code a decision and whose ten transistor cycles are judged by the same checks, with `make loop-full` for the whole transistor run; tests/test_measure.py, test_lock_rejects_a_miss, test_lock_rejects_a_select_timed_injection, test_lock_rejects_a_stalled_gain and test_lock_rejects_a_code_half_a_code_off
   * - F5
     - The prescaler was searched with the modulus control static, and its ff figure was the search's ceiling; the whole divider failed 7 of 9 ratios at 20 GHz.
     - medium
     - The prescaler is searched with the swallow counter as its load and the loop closed, a passing ceiling is raised, and the divider checks ten periods of each N.
     - prescaler bench with the swallow counter closing the modulus loop, 5 GHz run first (tests/test_divider_measure.py, test_search_raises_a_passing_ceiling_and_reports_a_bound); divider bench, ten periods of each N
   * - F6
     - The static phase error took magnitudes before the mean and sigma, which understates mean plus three sigma.
     - medium
     - Signed offsets, the absolute mean plus three sample sigmas.
     - mismatch bench, static_phase_error_ps; tests/test_detector_bench.py, test_static_phase_error_keeps_signs
   * - F7
     - A freeze input and a trace writer sat in the product logic.
     - medium
     - Bench-only controls live in the bench's wrapper.
     - tests/test_logic.py, test_rtl_alone_lints_clean_and_holds_no_bench_code and test_the_held_integrator_takes_its_first_decision_at_the_same_edge_in_both_simulators; the freeze, the register presets and the trace sit in benches/liemdll_cosim.sv
   * - F8
     - ref_r, early, miss and div_out drove unloaded bridges, and nothing stopped the divider and retime in standby.
     - medium
     - A clock buffer on ref_r and a gate input on each logic input in the loop deck, and the standby states of the plan.
     - loop deck (tests/test_loop_bench.py, test_deck_buffers_the_logic_inputs_and_stops_on_done); standby bench, current_ua and wake_cycles at every corner
   * - F9
     - The pending list understated the select-margin shortfall and left out the detector's systematic offset and the Verilator co-simulation.
     - low
     - Each unmet figure stands in signoff/pending with its measured value.
     - signoff/pending, printed by every CI run

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - A wake start at 8 codes a decision, acting on a decision made before the last code change reached the ring, stepped twice and ended far on the slow side, where the window recovers only the select margin a cycle.
     - high
     - The first step is no larger than the worst drift, and above a quarter code the integrator acts on every second decision with the modulator off and the filter resistor bypassed. The loop bench's settling run, and the whole transistor run of `make loop-full`, start 2 codes fast at 1 code a decision.
     - logic testbench (tests/rtl) for the coarse rule; loop bench settling run from 2 codes fast at 1 code a decision; model bench relock_cycles from the highest and lowest codes the search can select, 11, 21 and 18 cycles at tt, ss and ff on commit f0a01d5 (ss and ff over 16, pending)
   * - G2
     - Taking the band loads off fb leaves the mux data gates on the pins, so the slope rises only to about 13 mV/ps, and wider detector buffers load the pins.
     - high
     - The third stage and its replica drive the pin load, with smaller mux data stacks.
     - tuning bench, pin_slope_mv_per_ps; mismatch bench, static_phase_error_ps and pin_slope_mv_per_ps
   * - G3
     - Long-gate DAC units at 0.3 uA need about 50 devices to reach strong inversion, 0.5 LSB sigma still leaves a chance of a negative step, and 300 fF on nbias slows the wake.
     - medium
     - Step sigma at most 0.3 LSB from stack length and unit current, and the nbias charge counted in the wake time.
     - mismatch bench, dac_step_sigma_lsb and dac_worst_step_lsb; standby bench, wake_cycles with the nbias settling counted
   * - G4
     - A DAC of 127 unit stacks would multiply the loop's run time by 4.6 to 6.5.
     - medium
     - Each bit or segment is one stack whose fin count is its weight.
     - loop bench, cpu_minutes at every corner; the DAC holds 257 devices, twelve stacks of sixteen and its decoder
   * - G5
     - Band loads moved to n1 would slow the mux and cost band 0 its margin at ss.
     - medium
     - n1 stays light. Both banks sat on n2 until finding L1 below moved one to fb.
     - tuning bench, fmax_ghz at ss

Finding of the reworked loop
----------------------------

This finding comes from the closed-loop runs of the reworked front end, not from a review. Its fix changes the plan's band arrangement, and that change has not had the review that the plan asks for (pending as plan:review-band-split).

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - With both band banks on n2, n2 never settles within a half period, so an injected edge that comes before the ring's own reverses n2 from a level that holds the error of the cycle before. At tt the injected-edge error at a fixed code alternated and grew (slope of the return map -1.1 to -1.4) until the select lost the reference.
     - high
     - One band bank moved back to fb, stage 2 doubled and the band switches six times wider, since the loads settling through 6-fin switches were the memory. The tt lock run then locked with every error of its last 16 cycles within 2.63 ps, and the ss lock run kept them within 1.48 ps. The whole ff run, repeated outside CI, locked with every error of its last 16 cycles within 4.44 ps.
     - loop bench at tt, ss and ff, worst_error_ps and loop_cycles.csv; the return maps in doc/notes/loop-period-two-instability.md

Review of the corners work
--------------------------

The sign-off run of the corners work was repeated in a clean clone and its decks and logs were read. The findings below changed the plan. The split of the band banks (finding L1) was reviewed from its return-map runs and is now part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H1
     - At ss the ring reached 5.0 GHz only at the top of band 0 (5.013 GHz at code 112), where a code moved it 0.07 to 0.10 %, and with every wire load doubled it did not reach 5.0 GHz. The drift over 20 °C was 9 codes there, and the whole transistor loop at ss ended half a code off its calibration.
     - high
     - The band switches are sized to their loads' time constants, which cut their off-state load, the DAC diodes are twice as wide, so that the unit stacks keep their headroom at the top codes, and the starving devices are widened with them. Band 0 at ss now reaches 6.08 GHz and the bands are tried at code 88 (J2, doc/notes/ring-slow-corner-speed.md).
     - tuning bench at every corner, lock_code and code_gain_pct; at ss with wire_cap doubled the top is 5.84 GHz and the lock code 37.4 at 0.31 % a code (doc/notes/ring-slow-corner-speed.md)
   * - H2
     - At ss the retime closed the window 81 ps after the injected n1 fall, while fb fell at 63 ps, so the injected cycle was 9.4 ps long (duty 55.04 % and a spur of -27.8 dBc at ss).
     - high
     - The precharge of selb and the pull-down of sel are widened, so the window closes 38.8 ps after the injected n1 fall at ss against a fb fall at 59.0 ps, and the injected n1 low phase is within 0.2 ps of a ring cycle's.
     - divider bench, close_margin_ps beside retime_margin_ps at every corner; loop bench, ref_spur_dbc and duty at ss
   * - H3
     - The mismatch bench opened its window sel-first, the reverse of the retime, and took the ring's own edge from a run whose select never opened, so it read -3.45 ps at tt against a correction of 7.4 ps a period in the locked loop.
     - high
     - The window opens and closes through the retime block, and the offset is the phase step that the injection leaves on the ring at the detector's flip, from the same run (doc/notes/mismatch-bench-retime.md).
     - mismatch bench, static_phase_error_ps and fast_nominal_offset_ps; tests/test_detector_bench.py; on the present ring the nominal offset at the 5.0 GHz end at tt (-0.18 ps) lies 0.31 ps from the locked tt loop's mean injected-edge error over its eight cycles in lock (+0.13 ps), doc/notes/mismatch-bench-run-time.md
   * - H4
     - The two-run form's transistor cycles started at the tracking gain, so their code check could not fail, and a detector that decided one way every cycle passed. It printed locked = 1 at ss where the whole transistor run did not lock.
     - high
     - Lock also needs both detector decisions and no run of more than eight equal ones, in both forms and in the settling run. The transistor run seeks the detector's flip from 1/32 code a decision and must reach the tracking gain within 12 cycles before the eight judged ones, after a live start that settles the running ring. The settling run's detector flip, clock-to-early and select delays and filter time constants are fitted in the same bench (doc/notes/loop-one-sided-lock.md). ss still fails, by the cycle at which it reaches the tracking gain and half a code (pending).
     - loop bench at tt, ss and ff (locked at tt and ff); tests/test_measure.py, the one-sided and run-length cases of lock_verdict; tests/test_loop_bench.py, the fitted blocks and the return map; tests/test_logic_loop.py, a changed detector offset moves the behavioural loop; `make loop-full` on commit 5c57291 locked at no corner: at tt every decision at the tracking gain was late, ss ended 0.642 code below its calibration, and ff's modulator dither gave 5.30 ps (doc/notes/loop-full-run.md)
   * - H5
     - The model's block figures (wake count, select margin, detector offset and delay, bypassed time constant) were typed in the Makefile, its tuning table came from an old commit, its DAC law was uniform and its aperture was the bisection's floor, so the planted bias fault did not reach the model.
     - high
     - The model bench measures at its corner, in its own run, the tuning points about the band ends, the trial code and the lock codes, the DAC law, the bypassed time constant, the wake count of bias, DAC and filter alone, and the detector offset, clock to early, aperture and select margin from short runs of ring, reference path, retime and detector (model/detector_runs.py). It writes the include into its run folder and runs the model on it. The committed includes are copied from its runs by `make model-include` and name their run (doc/notes/model-bench.md, doc/notes/model-detector-runs.md).
     - model bench at tt, ss and ff; tests/test_model_blocks.py, a ring 20 % slower moves the include's table by the known law; tests/test_detector_runs.py; the bias fault at ff moved the include's DAC current at code 0 from 114.388 to 80.224 µA and relock from 18 to 23 cycles (doc/notes/model-bench.md)
   * - H6
     - The wake count was 10 to 15 cycles, of which the cold bias and nbias took 7 at tt and 9 at ss, and vn and vp, taken to the rails in standby, refilled through the bypassed filter in about eight cycles at ss, so relock missed 16 cycles at tt and ss.
     - high
     - A keeper of about 1 µA holds nbias in standby and the DAC's code is gated off while asleep (doc/notes/standby-keeper.md). The wake count is 6, 10 and 5 cycles at tt, ss and ff, not 3. nbias sets it, lifted by the unit stacks on wake and settling with the bias output branch at about 3.4 ns, and vn and vp follow it once their path is boosted (doc/notes/standby-restart.md, pending).
     - standby bench wake_cycles and current_ua at tt, ss and ff; model bench relock_cycles 17, 24 and 18
   * - H7
     - The tracking bandwidth linearised the detector around the integrated output jitter rather than the injected-edge error with the modulator's dither, so 7.9 to 11.3 MHz was only an upper bound, and halving the step blindly would also halve the slew and the loss-of-lock run.
     - medium
     - The bandwidth is the -3 dB frequency of the jitter transfer of the logic closed around the model, with the dither and ring period noise at the noise budget's jitter. It measured 9.547, 8.632 and 7.690 MHz at 2^-6 code and 5.292, 5.529 and 3.121 MHz at 2^-7 code, so the tracking step is 2^-8 code (gain index 11), which gives 2.244, 2.614 and 1.258 MHz (doc/notes/model-tracking-bandwidth.md). The noise budget passes the detector's noise at the measured bandwidth and shapes the other sources with the injection strength measured on the injected ring held at its lock code, 1 less the return map's slope after a 20 ps step (model/injection_runs.py, 1.277 at tt and 1.390 at ss, doc/notes/injection-strength.md).
     - model bench bandwidth_mhz; tests/test_transfer.py, a first-order loop with a closed-form -3 dB point; logic bench loss and rail cases at 2^-8 code; tests/test_injection_runs.py, geometric error sequences of both signs and the injection gain at a known strength; model bench jitter_rms_ps at tt
   * - H8
     - After the 20 ps step the transistor cycles decided at 1/64 code under the dither, so a model with its oscillator gain doubled would agree, and the GAIN_SCALE test scaled about code 0.
     - medium
     - After the step and the return map's cycles the bench holds the integrator at one code a decision, and the logic's wait over the first two edges, in the transistors and in the model from the same code and step; model_error_pct compares the per-cycle change of the error over the cycles that four decisions reach. GAIN_SCALE scales about GAIN_CENTER, the lock code (doc/notes/loop-model-agreement.md). tt and ff miss 20 % in the sign-off figures, and ff also offline (pending).
     - loop bench model_error_pct, 25.03 % at tt and 16.55 % at ss (sign-off run on 022ca75) and 39.26 % at ff (b91086a); tests/test_loop_agreement.py on those recorded step responses, where the present bench's model gives 15.20, 12.68 and 23.34 %, the ring gain doubled about the lock code 48.80, 38.22 and 52.17 %, and the halved gain at ss (18.43 %) is a listed miss; tests/test_measure.py, a doubled loop gain fails 20 % in both orders; tests/test_model_lock.py with the gain scaled about the lock code, where the halved gain is a listed miss
   * - J1
     - In standby vn and vp go to the rails and refill through the bypassed filter, 3.84 ns at ss, so a quarter code took about eight cycles there, and relock at ss came to about 19 cycles even with the bias alive.
     - high
     - Not reached. The unit stacks lift the kept nbias by about 70 mV on wake and it settles with the bias output branch's time constant of 3.4 ns at tt and 3.5 ns at ss, so the wake count stays 6, 10 and 5 cycles. A DAC copy path and bypass gates boosted in a window after the wake make vn and vp follow nbias and gain nothing. A bias output branch four times wider gives 4 cycles at tt and 3 at ff with that window, but changes the circuit awake, and at ss the bias then did not restart cleanly (doc/notes/standby-restart.md, pending).
     - standby bench wake_cycles at every corner; model bench relock_cycles 17, 24 and 18
   * - J3
     - A ring whose return map has a slope of -0.5 carries half of each error into the next cycle, and a model without memory then differs on the first cycles after the step by more than the doubled-gain error.
     - high
     - The model's ring restarts from the reference with RETURN_SLOPE of its own error, the slope the loop bench measures in the same run. Its gain a cycle is the free ring's between the runs about the lock code, and its bypassed filter takes the one-code rise and fall measured at the lock code (doc/notes/loop-model-agreement.md).
     - loop bench model_error_pct; the step responses in the sign-off run follow the transistors' first three cycles within 2 ps at tt and ss
   * - J2
     - Code 96 was still on the compressed top of the DAC law at ss, so the lock check and relock failed as in H1.
     - high
     - The trial code is 88, the highest of 96, 88, 80, 72 and 64 that puts the 5.0 GHz lock code where a code moves the ring by at least 0.2 % with 16 codes above at every corner and crossing. ss now keeps band 0 and locks at code 24.9 at 0.3765 % a code. At 80 and below ff takes band 3 at 0.530 % a code, too coarse for the calibration. The band search, the model's lock bench and every bench read one trial code (sim/ring.py), and a test holds the logic to it. Near 93 °C at ss band 1 is still kept, with a lock code just below 88 at about 0.17 % a code (pending).
     - tests/test_band_trial_code.py; tuning bench lock_code and code_gain_pct at every corner; benches/band_rule.py at the corners and crossings (doc/notes/band-rule.md)
   * - J4
     - A band bank on ref_g balances the pins but slows both to about 7.4 mV/ps at the 3.0 GHz end, where the random offset alone is about 1.6 ps sigma.
     - high
     - The band bank on ref_g is in the design, beside refbuf in the top level and the benches. Stage 3 and the replica are still starved from the DAC code. Three attempts at driving them from a fixed light bias broke the tuning range at ff, because stage 3 gives much of the tuning at the heavy bands (doc/notes/ring-stage3-drive.md), so the fix needs a change of the plan (pending).
     - tuning bench pin_slope_mv_per_ps; mismatch bench
   * - J5
     - A model bench measuring every block figure in its own run could add about 50 CPU minutes a corner to a sign-off run of about 370, against 240.
     - medium
     - Short runs of each block alone, two simulators at a time. The block runs took 15.55, 11.24 and 12.08 CPU minutes at tt, ss and ff before the detector's runs joined them (1.3 to 1.7 more), so tt is over the 15 (pending).
     - model bench block_cpu_minutes at every corner

Findings of the band rule study
-------------------------------

These findings come from free-running ring runs at trial codes 96 to 64, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - At ff band 7 moves the ring 0.485 % a code at 3.0 GHz, so the calibration, which ends at the lowest code counting 2050 of 2048, ends 0.570 % above the target against the logic bench's 0.5 %; with large passives a code is 0.449 to 0.486 %.
     - medium
     - The search goes on into the fraction bits in the upper half of the code above the highest slow one, counted with the modulator on, and ends between 0.049 % and 0.098 % plus half a code's step above the target, within 0.5 % for a step up to 0.80 % a code. The DAC holds the lowest fast whole code until the modulator comes on in tracking. cold_start_n12 at ff ends at band 7 code 78.5, 0.288 % above 3.0 GHz.
     - logic bench at tt, ss and ff (passes on commit 7795473); the band search testbench at 0.55 and 0.60 % a code and the sequencer testbench at 0.55 % a code, each shown to fail on the whole-code end (tests/test_logic_blocks.py); doc/notes/logic-calibration-fraction.md
   * - K2
     - At ss band 1 counts fast at code 88 below about 93 °C, so between the corner and the slow and cold crossing the 5.0 GHz lock code lies just below 88 at about 0.17 % a code.
     - medium
     - None; a trial code near 72 would mend it, but takes band 3 at ff (0.530 % a code) and band 0 at slow and cold (0.510 %).
     - free-running ring runs at ss, 95 and 105 °C (doc/notes/band-rule.md)
