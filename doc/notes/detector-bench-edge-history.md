# Detector offset bench: unequal edge history on the two pins

The first version of the offset bench drove the reference chain with one preset pulse and one test pulse, while the ring chain toggled at the ring's rate. At the slowest band at tt the two identical chains then delayed their test edges by 119.5 ps and 133.2 ps, and the pin edges differed in shape, so the measured offset followed the bench's pulse pattern rather than the detector and mux. The cause is the memory of the starved stages: the internal nodes between the starving devices and the inverter recover over a ring period, so an edge depends on the time since the previous one.

The bench now drives both chains with the same two pulses, the reference one shifted by the skew under test. Where a run needs a known latch state before the test edge, it is set by an initial condition on the latch, and both presets use the same single pulse on each chain.
