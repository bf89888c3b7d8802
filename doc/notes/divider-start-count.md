# First select after the release

The divider bench's 3 GHz select run at tt (run div_tt, band 7 code 42, N = 12) counted 11 rising edges on n1 and n2 in the first reference period after the start and 12 in the second, and the ss run (div_ss) did the same. The 5 GHz run at N = 20 counted 20. The loop bench saw the ring's edge about 267 ps after the reference at the first framed injection after a release (doc/notes/loop-calibration-after-frontend.md).

## What the waveforms show

Scratch runs of the bench's select deck saved rst, the prescaler's reset, its internal clock and state, the swallow counter's state and the retime's hold and arm nodes. The restart edge is the falling n1 that the first reference edge after the release makes, and each select is named by the rising n1 after the restart edge on which it was set. All figures come from the schematic.

| run | corner, N | ring | rst falls | prescaler reset ends | first edge the prescaler counts | first select frames |
|---|---|---|---|---|---|---|
| p12, old release | tt, 12 | band 7 code 42 | 0.41 ns, reference high | 0.57 ns, on the late rising n2 of the held cycle | rising n1 at 0.99 ns, before the restart edge at 1.77 ns | edge 11 |
| p20, old release | tt, 20 | band 4 code 127 | 0.41 ns, reference high | 1.93 ns, on the restart edge | edge 1 | edge 20 |
| q12, release on the falling reference | tt, 12 | band 7 code 42 | 0.98 ns | 2.14 ns, on the restart edge | edge 1 | edge 12 |
| q12 | ss, 12 | band 7 code 66 | 0.98 ns | 2.22 ns | edge 1 | edge 12 |
| q12 | ff, 12 | band 7 code 25 | 0.98 ns | 2.08 ns | edge 1 | edge 12 |
| q20 | tt, 20 | band 4 code 127 | 0.98 ns | 1.93 ns | edge 1 | edge 20 |
| q20 | ss, 20 | band 1 code 127 | 0.98 ns | 1.93 ns | edge 1 | edge 20 |
| q20 | ff, 20 | band 7 code 86 | 0.98 ns | 2.00 ns | edge 1 | edge 20 |

## Cause

The two blocks sample rst on different ring edges. The retime's hold clears on the first falling n1 after rst falls, while the prescaler's reset ends on the first rising edge of its clock, which is n2 through the clock buffer, one ring stage later. A release that falls between a falling n1 and the rising n2 that follows it ends the prescaler's reset one ring cycle before the retime lets the ring go, so the prescaler counts the rising n1 that the falling reference makes while the ring is still held, and the first select frames edge N - 1.

While the ring is held, n2 is slow, because it swings from rail to rail on the starved current instead of within its running swing. The window from the falling n1 to the rising n2 is therefore wide, about 330 ps at tt on band 7 code 42 and about 400 ps after the ring's start-up. The old bench dropped rst 0.41 ns into a held cycle whose n2 had not yet risen at band 7, so the prescaler started a cycle early at 3 GHz and not at 5 GHz, where band 4 had already raised n2. The sweep of the divider alone never saw it, because it judges the periods after the first.

The logic drops run on the falling reference edge (doc/notes/logic-release-edge.md), at least 1.6 ns away from this window on either side, so both blocks release on the same restart edge. The circuits stay as they are and the bench now releases rst 50 ps after the reference's falling edge, as the logic does. A release while the reference is high would again start the prescaler early, and the note on the start sequence says so.

## The late first ring cycle

The first ring cycle after the restart is longer than the later ones, because n2 has to leave the rail before it reaches its running swing. This is the lag the loop bench saw, and it does not change the count.

| run | corner, ring | first cycle | later cycles | extra |
|---|---|---|---|---|
| q12 | tt, band 7 code 42 | 558.7 ps | 287.6 ps | 271.1 ps |
| q12 | ss, band 7 code 66 | 608.7 ps | 290.4 ps | 318.2 ps |
| q12 | ff, band 7 code 25 | 545.3 ps | 321.6 ps | 223.7 ps |
| q20 | tt, band 4 code 127 | 244.9 ps | 182.6 ps | 62.3 ps |
| q20 | ss, band 1 code 127 | 248.3 ps | 192.0 ps | 56.4 ps |
| q20 | ff, band 7 code 86 | 357.3 ps | 191.1 ps | 166.2 ps |

The first select frames the right edge, but that edge comes this much later than N ring periods after the reference, so the first framed reference is early and may be timed by the select. No divider or retime change can take it out. It belongs to the ring's held state (n2 at the rail while the ring is stopped) or to the loop, which must not judge the first framed injection after a release.

## Bench

edge_count_errors now also counts a first select that does not frame the Nth rising n1 after the restart edge, besides the periods without N rising edges on n1 and n2, the first period after the release included. The p12 start would count twice, for its first period of 11 edges and for framing edge 11.

The divider bench with the release on the falling reference edge (schematic):

| corner | run | ratio_errors | edge_count_errors | first select frames, 5 GHz / 3 GHz | n1_low_max_mv | retime_margin_ps | miss_errors | control_errors |
|---|---|---|---|---|---|---|---|---|
| tt | build/signoff (04:18 UTC) | 0 | 0 | 20 / 12 | 34.7 | 40.4 | 0 | 0 |
| ss | build/div_ss (04:46 UTC) | 0 | 0 | 20 / 12 | 34.2 | 28.2 | 0 | 0 |
| ff | build/div_ff (04:20 UTC) | stopped at the ring-top operating point, see below | | | | | | |

At ff the bench stopped before its select runs (run build/div_ff, 04:20 UTC): the operating point of the ring-top counting run (band 0 code 127, the divider on n2 and the retime's tc gates on n1) failed with trouble at node selb. This change leaves that deck alone. Scratch reruns of the same deck with more gmin and source steps, with a nodeset of 0 on sel and selb, and with a nodeset on n1 at either rail all failed the same way. The ff start figures above come from the scratch select runs q12 and q20 (edge 12 at N = 12, edge 20 at N = 20). The stop came from the nodes of the divider and retime that only leakage held under a 1 Tohm shunt, not from sel and selb, and the bench now completes at ff, where its select runs on the present ring framed edge 20 at N = 20 and edge 12 at N = 12 (doc/notes/divider-simulation.md).
