# Detector offset bench: decision read from the first output to cross mid-supply

Near the flip both outputs of the sense amplifier fall together before the latch inside it separates them. The bench first took the decision from the output that crossed half the supply first, and in a run 0.002 ps from the flip that output recovered while the other one fell to ground, so the bench reported an early decision that the SR latch did not hold.

The decision is now the output that first falls below 10 % of the supply, and every run checks that early ends at the same decision.
