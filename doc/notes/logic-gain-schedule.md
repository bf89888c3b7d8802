# Gain schedule against the loop filter

Started at gain index 0 (8 codes per decision) from code 60.5, the behavioural loop had not locked after 120 reference cycles (`python3 -m benches.loop_behavioural --gain 0 --cycles 120`). Its error stayed within 3 ps from cycle 72, but the last 16 cycles held a run of 12 early decisions at the tracking gain. At cycle 16 its code was 57.5 against a final 60.28, more than the 2 codes in 16 cycles that the specification asks of a relock. Started at index 3 (1 code per decision) the loop locked and settled at cycle 57.

The filter resistor is in circuit from 1 code per decision down, and its time constant of 16 ns is four reference cycles. With about five cycles from a decision to the ring's frequency, a ramp at 1 code per decision runs 4 to 6 codes past the lock point before the decision reverses, and since the gain only halves at a reversal, every halving costs about three filter time constants.

One cycle of that delay was in the logic: the modulator took the registered integrator code. It now takes the code being registered, and the start at index 3 settled at cycle 36 instead of 63 in an otherwise identical run (before the change in logic-presets.md). The schedule and the filter are unchanged and the slow settling from index 0 remains open. The relock row is judged on the model, which should carry the same filter and the same five cycles of delay.
