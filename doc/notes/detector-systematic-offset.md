# Detector: systematic offset through the real reference path

With both pins driven as in the IP, the offset without mismatch is far above the 0.3 ps budget for the systematic residue, and it is not the detector's. At the flip the pins cross mid-supply within 0.12 ps of each other, so pdbuf and bbpd balance where the pins coincide. The rest lies between the pins and n1, where the ring's fb edge and the replica's ref_g edge pass through the two mux branches.

| front end | corner | end | rising slope fb, ref_g | pin skew at the flip | offset |
|---|---|---|---|---|---|
| main at f38128a | tt | band 4 code 60, 4.96 GHz | 11.7, 13.2 mV/ps | -0.06 ps | -2.07 ps |
| main at f38128a | tt | band 0 code 112, 7.51 GHz | 16.2, 15.5 mV/ps | -0.27 ps | +2.43 ps |
| 888e94b | tt | 5.0 GHz, band 4 code 108 | 26.4, 36.3 mV/ps | +0.05 ps | -1.10 ps |
| 888e94b | tt | 3.0 GHz, band 7 code 36 | 18.0, 28.9 mV/ps | -0.12 ps | -1.52 ps |

The first two rows are scratch runs of the bench's nominal flip, the last two the sign-off bench run at tt (schematic).

Two causes were separated on the cells of f38128a (tt, schematic, scratch run `branch.py`, pdbuf of attempt 1 in detector-random-offset.md). A second copy of stage 3 on n2 drove ref_g in place of refbuf, so that both pins carried the same edge at the same time. The ring's own n1 edge then came 0.24 ps (band 4 code 60) and 2.61 ps (band 0 code 112) after the injected one. That part comes from the mux branches themselves: the reference branch opens only after n1 rises before the test edge, and its stack nodes enter the edge in another state than those of the fb branch, which has been on all along. The rest, about -2.3 ps at band 4 and -0.2 ps at band 0, comes from the different shapes of the two pin edges. The replica stage is driven by the sharp edge of the replica driver, while stage 3 is driven by n2, the slow node with both band banks, so at 888e94b ref_g rises 1.4 to 1.6 times as steeply as fb. The mux pull-down starts below mid-supply, where the slower fb edge arrives earlier for the same mid-supply time, so the ring's edge leads.

On the front end of 888e94b (tt, schematic, scratch run `branch.py`, detector of attempt 2) ref_g was tied to fb, with refbuf's output on a dummy node, so that both branches saw the same pin edge. The ring's own n1 edge then came 1.15 ps (3.0 GHz end) and 1.54 ps (5.0 GHz end) before the injected one. Against the nominal offsets of -1.52 and -1.10 ps, the branches give most of the systematic offset there, and the edge shapes -0.37 and +0.44 ps. The reference branch is the slower one, by about as much at all three corners (nominal offsets of -1.0 to -3.3 ps, all negative). In the bench the selects come from sources through 1 kΩ and open 10 ps after n1 rises, so the branch term also depends on how far the select edges have settled when the pin edge comes, which the retime block sets in the IP.

A threshold in pdbuf below mid-supply would sense the pins nearer to where the mux acts, and so cancel part of the shape term, but the term changes with the ratio of the two slopes, which moves with band, code and corner. Neither term can be trimmed in the detector without giving up identical buffers on the two pins. The lasting fix is in the front end: a reference branch that enters the edge in the state of the fb branch (select timing and the stack nodes of inj_mux), and a replica edge with the slope of fb at both band ends (a replica driven as stage 3 is, or a weaker replica).
