# Retime margin at 5 GHz

The select window must open early enough that a reference which is already high reaches the mux before the ring's own edge. With the reference high, ref_g rises after the clock-to-output delay of the retime block (rising n1 to rising sel) and the delay of refgate (its NAND and the replica starved stage), while fb rises two stage delays after n1. The design review (finding R4) asks for two stage delays less that sum to stay above 15 ps at the slow corner at 5 GHz. The divider bench prints this difference as retime_margin_ps at each corner; its refgate delay comes from a second refgate and replica stage with the reference input tied high, which adds one refgate input to the load on sel.

The requirement is not met. Three sizings of the select stage were run:

| attempt | select stage | run | two stage delays | clock-to-output and refgate | margin |
|---|---|---|---|---|---|
| 1 | 4-fin evaluation stack and precharge, sel inverter 6 + 6 fins | scratch ring, mux, retime and divider deck, tt, ring at 5.26 GHz free | 76 ps | 42 + 54 ps | -20 ps |
| 2 | 10-fin evaluation stack, 6-fin precharge, sel inverter 10 n + 16 p fins | divider bench, tt, band 3 code 95 | 75.9 ps | 68.6 ps | 7.3 ps |
| 3 | as 2, with a 4-fin precharge and the sel inverter skewed to 6 n + 20 p fins | divider bench, tt, band 3 code 116 | 65.8 ps | 65.8 ps | 0.0 ps |

Attempts 2 and 3 ran on different versions of the ring, whose stage delays changed between them. Attempt 3 is the design as it stands; its divider bench runs give a margin of -19.8 ps at ss (two stage delays 59.8 ps, band 0 code 56), 0.0 ps at tt and 8.1 ps at ff (70.3 ps, band 5 code 107), all from the schematic. The replica stage in refgate is as slow as a ring stage by design, so the bound leaves the retime block and the NAND together one stage delay less 15 ps, about 18 ps at 5 GHz. The retime block needs two inversions from n1 to sel, into 48 fins of mux select gates on each of sel and selb and the refgate input, and every fin added to the select stage loads n1, the ring's own node.

A related effect was seen in the tt run of attempt 3 on the earlier ring (band 4 code 127): the window-miss flop reported a miss on both selects in lock, because it samples ref_r, which leads ref_g by the refgate delay, and ref_r rose 10 ps before sel. The window-miss flop only separates early references from references in lock when the margin above is positive, so the same shortfall also affects the loss-of-lock rule of four misses in 16 cycles.
