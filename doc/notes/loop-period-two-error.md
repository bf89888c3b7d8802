# Period-two pattern in the injected-edge error

In a 12-cycle lock run at tt on the circuits before the front-end merge (preset 80.85 at gain index 3, filter bypassed, modulator off), the injected-edge error at a fixed DAC code alternated from one cycle to the next. At code 78 it read 1.1, 6.1, 1.7 and 7.5 ps on four successive cycles, with no output of the logic changing. The frozen calibration runs, 10 to 23 ps from lock, showed no such pattern (their five last errors stayed within 1 ps). The pattern appears where the decision flips, which points at the detector: its decision, or the kickback of its sense amplifiers into the pin buffers, appears to move the next fb edge. The cause is not found.

The first form of the coarse rule skipped every second decision. In the full tt run that followed (tt4, gain index 5, DAC code 78 throughout), the decisions alternated early and late on successive cycles, and the integrator acted only on the early ones. It stepped down by a quarter code each time without ever seeing a reversal, from 78.38 to 77.63 in eight cycles, and would have walked on until the DAC code moved.

The rule now follows the plan's wording: the integrator skips a decision only when the DAC code changed at the edge before, since only then was that decision made on the old code. A coarse step that leaves the rounded code where it was costs no wait, so at gain indices 4 and 5 the alternation shows up as a reversal and the gain falls. The logic testbench checks both cases.
