# Injection before the ring stops at the handoff

The plan stops the ring with sel high after calibration and then enables injection, so that the ring and the divider restart together on a reference edge. The controller raises inj_en on the rising reference edge that enters the handoff, while run falls on the next falling edge, half a reference cycle later. For those 2 ns the ring still runs free from calibration with the retime armed, so a divider count that ends inside them frames an edge and opens the select at whatever phase the reference has. In the model that edge is injected by the select with a miss.

The logic bench moves the reference by k/8 of its period during calibration (handoff_phase_0 to 7). The early injection happened at six of the eight phases at tt and four at ss and ff (`python3 -m benches.logic`, model, 2026-12-23). In every case the ring then stopped, restarted on the reference edge and locked with no miss and no select-timed edge, because the controller does not read decisions in the handoff and the next select clears the miss flop. The failure is a difference from the plan's order, not a failed lock.

The fix belongs to the controller: raise inj_en on the falling edge that lowers run, or one cycle into the handoff. The controller's files were not changed here, and the bench keeps the check.

## Fix

The sequencer now raises inj_en at the second rising edge of the handoff, after run has fallen on the falling edge between, so the ring is stopped with sel high before injection is enabled. The logic bench then passed all eight phases at tt, ss and ff (`python3 -m benches.logic`, model, 2026-12-23), and tests/rtl/liemdll_sequencer_tb.sv checks that inj_en is still low half a cycle into the handoff and high with run low one cycle later.
