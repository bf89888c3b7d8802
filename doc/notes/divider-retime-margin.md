# Retime margin at 5 GHz

With the reference gate gone, the mux's reference branch is cut at both rails by sel and selb, so an early reference reaches n1 as soon as sel opens that branch. In lock the reference edge at ref_g coincides with the ring's own rising fb edge, which comes two stage delays after the rising n1 that sets sel. The divider bench therefore prints retime_margin_ps as the two stage delays of a free ring cycle (rising n1 to rising fb, median over the cycles outside the select windows) less the worst delay from a rising n1 to the rising sel at the mux that it sets, 50 % crossings, at 5.0 GHz. The bound is 15 ps at every corner (design review R4 and F1). The earlier figures (0.0 ps at tt, -19.8 ps at ss, 8.1 ps at ff) included the refgate and its replica stage and do not compare with these.

The select runs hold the top level around the ring: refbuf, the ring with its band banks, both detector buffers and the detector, the output buffer, the divider on n2 and the retime block on n1, with the ring set 1 to 6 % above 5.0 GHz so that the reference comes late and n1 stalls until it arrives. The bench also prints the delay from the rising sel to the ring's fb edge inside each window, which is the margin seen directly.

## Attempts

| attempt | change | run | two stage delays | rising n1 to rising sel | margin |
|---|---|---|---|---|---|
| 1 | sizing of the last sign-off (10-fin evaluation stack, 4-fin precharge, sel inverter 6 n + 20 p fins) | scratch select run, tt, band 5 code 127, free ring 5.18 GHz | 65.6 ps | 20.2 ps | 45.4 ps |
| 1 | as above | scratch select run, ss, band 1 code 127, free ring 5.21 GHz | no select: the ring ran free | | |
| 2 | arm pull-up a stack of three (4, 6 and 6 fins) behind a nand of tc and inj_en, tc taken from clk4 | scratch select run, ss, band 1 code 127, free ring 5.21 GHz | 58.6 ps | 26.2 ps | 32.4 ps |
| 2 | as above, front end of 888e94b (hysteresis, three stage-3 copies) | scratch select run, tt, band 4 code 127, free ring 5.11 GHz | 63.2 ps | 21.6 ps | 41.6 ps |
| 2 | as above | scratch select run, ss, band 0, free ring just above 5 GHz | about 56.8 ps | 28.5 ps | 28.3 ps (sel to fb) |
| 2 | as above | scratch select run, ff, band 7 code 103, free ring 5.22 GHz | 68.2 ps | 16.8 ps | 51.4 ps |

In attempt 1 at ss the rising tc came 160 ps after the rising n1 before the one that sets sel, with a ring period of 193 ps, and the arm latch, a stack of four 2-fin devices into the 10-fin evaluation device, did not rise inside the remaining 33 ps of the n1 low phase, so no select fired and the ring ran free. The chain behind tc is the second ring stage, the clock buffer, the prescaler from its clock to its output (75 ps at ss) and the swallow counter's tc gate. Attempt 2 takes tc from clk4 instead of the counter clock buffer behind it (16 ps earlier) and moves inj_en out of the arm stack into a nand with tc, which gives a stack of three wider devices; arm then rises 21 ps after tc and 29 ps before the rising n1.

The divider bench on the final design (front end of 888e94b, schematic) gives:

| corner | run | ring at 5 GHz | two stage delays | rising n1 to rising sel | retime_margin_ps |
|---|---|---|---|---|---|
| tt | div_tt | band 4 code 127, 5.11 GHz | 63.1 ps | 21.6 ps | 41.5 |
| ss | div_ss (log; the bench stopped later, see divider-simulation.md) | band 0 code 83, 5.22 GHz | 57.7 ps | 28.5 ps | about 29.2 (sel to fb 28.4 ps) |
| ff | div_ff (log of the select run; the bench was still running at the hard stop) | band 7 code 103, 5.22 GHz | 68.2 ps | 16.8 ps | 51.4 |

The bound is met at every corner with attempt 2, so the set stays on the rising n1 and the select devices keep their size; the retime block puts 14 fins of the select stage, 4 of the arm latch and about 7 more on n1. The miss flop's threshold, which depends on the same margin, is in doc/notes/divider-miss-flop.md.

All figures come from the schematic.
