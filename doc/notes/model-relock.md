# Relock from standby on the model

The logic bench takes the loop through standby with the temperature moved by 20 °C while asleep and follows the integrator code from the release of standby (relock_heated and relock_cooled, `python3 -m benches.logic`, model, 2026-12-23). The specification asks for the code within 2 codes of its final value in 16 reference cycles.

| corner | direction | relock_cycles | first decision at cycle | first step (codes) |
|---|---|---|---|---|
| tt | 25 to 45 °C | 15 | 16 | 2 |
| tt | 25 to 5 °C | 19 | 16 | 2 |
| ss | 105 to 125 °C | 28 | 21 | 4 |
| ss | 125 to 105 °C | 32 | 21 | 4 |
| ff | -40 to -20 °C | 20 | 13 | 2 |
| ff | -20 to -40 °C | 0 | 13 | 2 |

The relock misses 16 cycles at every corner in at least one direction. The wake count alone (10, 15 and 7 cycles from the standby bench) and the handoff and the two edges before the first decision put the first decision at cycle 13 to 21, against the plan's budget of 4 cycles for the bias, nbias and filter restart. At ss the first decision comes after 16 cycles, so no step size can meet the row there. The drift preset toward fast adds to the error when the ring moves fast, as at ss on cooling (the ss ring at 5 GHz runs 7.3 codes faster at 105 °C than at 125 °C), where the code starts 15.4 codes above its final value. A first step of the full worst drift overshoots from a start near lock, and the decisions every second cycle above a quarter code then take several cycles to return.

The bench programs TIMING as the plan reads: the worst drift of any band over 20 °C rounded up as the preset (2, 8 and 3 codes), and a first step no larger than that or 4 codes. Shortening the wake (a low-current bias alive in standby, which the plan names as the remedy) is the change that the figures point to. The row stays unmet and is listed.
