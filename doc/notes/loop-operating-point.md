# Operating point of the closed loop

The first closed-loop deck at tt could not find its operating point. Gmin and source stepping both failed, and the transient operating point ended with NaN on every bias node. The same circuit with the logic's outputs replaced by constant sources converged by source stepping. The cause is the dac_bridge outputs of the co-simulated logic, which hold an undefined level until the logic first evaluates and leave the ring free to sit at its metastable point.

The loop bench now solves the operating point of the held loop first (divider and retime in reset, band and code at their presets, no logic) and starts the transient with every node of that solution as an initial condition, with uic. A run that starts with only the filter nodes set (uic alone) also failed, at 10.5 ns.

At ff the operating point of the held loop itself ended in NaN on every node. A shunt of 10 GΩ from every node to ground (.options rshunt=1e10) let it converge. It draws at most 70 pA a node, about 40 nA over the whole loop, and both the operating point and the transient decks carry it.
