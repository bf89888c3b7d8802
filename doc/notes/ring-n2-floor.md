# Frequency floor with both band banks on n2

With both band banks moved to n2 and the plain starved inverter of the earlier ring, the slow bands stopped slowing down. Scratch runs of the free-running ring (real bias and DAC, schematic) gave at band 7, code 0:

| corner | frequency (GHz) | n2 swing (V) | fb swing (V) |
|---|---|---|---|
| tt | 3.37 | 0.22 to 0.44 | 0.06 to 0.61 |
| ff | 4.31 | 0.22 to 0.47 | 0.06 to 0.66 |

So the fast corner could not reach 3.0 GHz at all. The cause is the single slow node. Stage 2 ramps n2 with the starving current, and the ramp turns round one mux delay plus one stage-3 delay after n2 crosses the stage-3 threshold. Once the half swing of n2 takes longer than those two delays, a heavier band only shrinks the swing, and the period stays near four times the mux and stage-3 delays, whatever the load or the code. With a band bank on fb as before, stage 3 was slow enough to hide this. A fast pin stage makes it worse.

The fix gives the starved inverter hysteresis, so that the trip point moves away from the input once the output has switched. n2 then has to ramp across the hysteresis in every half period, and the period follows the band load and the starving current again. Four forms were tried in scratch runs at tt, three stage-3 copies, before the band capacitors were refitted:

| form | band 0, code 127 (GHz) | band 7, code 0 (GHz) | core current at band 0 top (µA) |
|---|---|---|---|
| plain inverter (no hysteresis) | 7.53 | 3.37 | 359 |
| feedback device from the rail into the starved source node (kept) | 7.35 to 8.53 | 1.8 to 2.9 | 970 to 1100 |
| six-transistor Schmitt, inverter devices stacked two high | 4.5 to 6.6 | 1.1 to 3.6 | 390 to 510 |
| feedback enabled by the input, in series with the feedback device | 7.0 to 9.2 | 3.5 to 5.5 | 500 to 580 |
| starving device next to the output, feedback into the node below it | 4.4 to 5.2 | 0.9 to 1.9 | 440 to 500 |

The stacked Schmitt has no static current but could not reach the top band. The feedback gated by the input turns on too late to move the threshold. The kept form lifts the source of the inverter nmos (and pulls down that of the pmos) through an 8-fin device gated by the output. It costs a static current through the starving device of the side that is off, about 0.3 mW for the ring at typical, which the ring's 0.4 mW share of the power budget does not cover. The total stays far below the 6 mW limit.
