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
     - The detector takes clock and data from the two mux pins through identical buffers with equal loads, and the reference reaches its mux pin through a replica starved stage with a replica band load.
     - mismatch bench, offset_mean_ps with no mismatch at both band ends (-0.65 ps at tt, above the 0.3 ps budget); loop bench, ref_spur_dbc
   * - R2
     - With sel low the mux pull-up depended on the reference level, so the ring's period moved with the reference (1 ps step, -30 dBc).
     - high
     - The reference is gated by sel before the mux, and the mux's reference branch is cut by selb in its pull-up.
     - tuning bench, mux_period_shift_ps (reference toggling, sel low)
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
     - the miss flop is in the retime block and the logic treats a miss as late. The model relock at ss and the ten transistor cycles started slow come with the model and are pending.
   * - R6
     - A constant-gm bias drifts the ring by 30 to 60 codes per 20 °C at a fixed code.
     - high
     - A temperature-compensated DAC reference, the filter resistor bypassed in relock, and no reliance on the held filter voltage through standby.
     - tuning bench, drift_codes; the model relock is pending
   * - R7
     - A fixed gear shift, the tracking gain and a 16-decision loss-of-lock rule contradict each other, so loss of lock fires after every wake.
     - high
     - The gain starts at 8 codes and halves at every reversal down to 2^-6; the run-length test is blanked above the tracking gain.
     - logic testbench (tests/rtl) for the gain schedule; loss-of-lock detection and its logic bench are pending
   * - R8
     - A band kept from a trial at mid code cannot reach a target in the overlap, so calibration fails for several N.
     - medium
     - Bands are tried near the top code and the search steps one band on a railed code.
     - band search and its logic bench are pending
   * - R9
     - The band search runs the ring at its top band, beyond the divider's speed.
     - medium
     - The divider is sized for 1.1 times the ring's top frequency at each corner.
     - divider bench, ring at band 0 and code 127
   * - R10
     - A 40-cycle transistor loop cannot settle from a preset error of a code at the tracking gain, and would take about 37 CPU minutes a corner.
     - medium
     - The loop bench presets the code from block runs made in the same run, a free-running sweep refined by two closed-loop runs with the integrator frozen, presets the filter nodes and logs code, decisions and CPU time.
     - loop bench, settle_cycles, final_code and cpu_minutes (locked at tt in 19.4 CPU minutes in the sign-off run, preset 0.05 code from the final code)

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
     - the sequencer and a logic bench sweeping the handoff phase over a reference period are pending
   * - C2
     - A band chosen at code 120 can leave the final code at 119, with no room for a 20 °C drift or the wake preset toward fast.
     - high
     - Bands are tried at code 115 or lower, and the bands are designed for at least 20 % overlap at every corner.
     - tuning bench, overlap_pct; the band search and the relock row from the highest and lowest codes are pending
   * - C3
     - The relock count from wake leaves out the restart of the bias and DAC, which no bench measures.
     - high
     - The wake transient of bias, DAC and filter is measured at each corner and enters the model.
     - standby and model benches are pending
   * - C4
     - A ring slow beyond the select window at ss gets a decision of the wrong sign, because ref_g follows sel when the reference is already high.
     - high
     - A miss forces the decision to late. The refgate delay is part of the retime margin. The miss count is blanked during relock.
     - logic testbench (miss forces late); divider bench, retime_margin_ps, which misses the bound (pending); the blanking comes with loss-of-lock detection and is pending
   * - C5
     - refgate regenerated the reference edge after the replica stage, so the mux saw a fast edge on ref_g against the ring's slow edge on fb.
     - medium
     - The reference is gated before the replica stage, so the replica drives the mux pin.
     - mismatch bench, offset_mean_ps with both pins driven by starved stages with band loads; the reference pin is not yet driven through refbuf, refgate and the replica stage in that bench
