# Detector: random offset far above the static phase error budget

The static phase error misses the specification's 2 ps by a wide margin. The budget assumed that the detector's own input pair sets the random offset. It does not, because the pair compares the sharp pdbuf outputs. The offset is set by the first devices that see the slow ring edges at the mux pins, the pull-down of each pdbuf input inverter and the fall drive of each mux path. A threshold offset there moves the decision by its size over the pin slope, about 0.1 ps per mV at band 0 and tt, and more at slower bands.

Sensitivities were taken one device at a time with 10 mV of delvtrand (band 0, tt, schematic, an earlier ring with 24-fin mux devices). The pdbuf input n-device moved the offset by 1.22 ps, which is 2.15 ps sigma at 2 fins. The pdbuf input p-device gave 0.45 ps sigma, each mux fall drive about 0.55 ps at 24 fins, and each device of the amplifier's input pair 0.15 ps at 12 fins.

Three sizes of the pdbuf input were run through the whole bench on one frozen copy of the other cells (tt, schematic, 20 samples at band 7, whose ring runs at 1.5 GHz at mid code).

| attempt | pdbuf input, n and p fins | output stage, n and p fins | band 0 half period | sigma | static_phase_error_ps |
|---|---|---|---|---|---|
| A | 2, 2 | 8, 8 | 91.3 ps | 9.4 ps | 22.9 |
| B | 16, 4 | 6, 12 | 101.5 ps | 3.9 ps | 10.7 |
| C | 40, 8 | 12, 24 | 119.6 ps | 2.9 ps | 8.2 |

The offset without mismatch stayed between -0.72 and -0.75 ps in all three. A wider input loads both pins and slows the ring (the bench's half period at band 0 above), and, if the pdbuf part falls with the root of its input fins, A and C leave about 2 ps sigma at band 7 to the mux paths alone, which is 5 ps of static phase error with an ideal detector. A is delivered, as sized for the load that the ring node can carry. Meeting the row needs steeper edges at the mux pins or much wider devices in both the mux fall drives and the pdbuf inputs, which is a change to the ring and its load budget rather than to the detector.
