# Ring period following the reference level

The tuning bench now counts every ring cycle with the reference toggling at 250 MHz into refbuf and sel low, against the same ring with the reference held, both started alike (period_shift_ps, the largest change of one period). On the front end of commit 888e94b it gave, schematic:

| corner | point near 5 GHz | point near 3 GHz |
|---|---|---|
| tt | 0.342 ps (band 2, code 59) | 0.358 ps (band 7, code 54) |
| ss | 0.767 ps (band 0, code 56) | 1.547 ps (band 5, code 41) |
| ff | 0.863 ps (band 4, code 54) | 1.182 ps (band 7, code 34) |

The cycle-by-cycle difference at ss, band 5, code 41 showed two parts. The cycle holding a rising reference edge was 0.7 to 1.6 ps longer, depending on where in the ring cycle the edge fell, and the cycles after it ran about 0.2 ps short for the whole high half of the reference, decaying slowly.

The slow part came from vn and vp. The replica stage in refbuf has the hysteresis of starved_inv, so the source nodes of its starving devices sit at a level that follows ref_g. Each reference edge moved charge through the starving devices' overlap capacitance onto vn and vp (0.24 mV at ss), which the DAC filter holds for tens of nanoseconds. refbuf now feeds the replica's starving gates through 50 kΩ with 200 fF to vss (10 ns), which keeps the kick local: vn moved 0.024 mV and the slow part fell to 0.02 ps. The replica's bias still equals vn and vp at DC.

The step in the edge cycle came through the mux. While sel is low, the reference branch's node next to its select device floated, and a reference edge pulled it to a rail, which kicked n1 through the off select device. inj_mux now holds that node of each branch at its rail while the branch is off, with 2-fin clamps gated by sel and selb. selb leads sel at both ends of the window, so a clamp and its select device are on together only while n1 is already going the clamp's way.

| change, ss band 5 code 41 | period_shift (ps) |
|---|---|
| none (888e94b) | 1.547 |
| replica gates isolated by RC | 1.293 |
| and inner clamps in the mux | 0.248 |

That was not the end of it. Once the sleep pmos was widened (doc/notes/ring-duty-sleep-drop.md), the tuning bench at tt on the next front end gave 0.917 ps at band 7, code 27, with steps of -0.80 and +0.86 ps in the cycles holding a falling and a rising reference edge. Cutting ref_g away from the mux left the steps in place (0.845 ps) and so did cutting ref_r away from retime, so neither mux nor retime carried them. They came through the sleep net: the replica's sleep pmos, in series with the starving pmos, sees its source and drain move with ref_g, and it kicked the sleep net that the ring's stages share (driven through 500 Ω in the bench, by a logic gate in the top), so the ring's sleep pmos devices moved with every reference edge. A resistor and capacitor on the replica's sleep gates cured the kick but held the replica asleep for tens of nanoseconds after release, so refbuf now gives the replica its own sleep through two inverters (2 and 8 fins).

| change, tt | band 7 code 27 | band 3 code 40 |
|---|---|---|
| before the sleep buffer | 0.917 ps | 0.397 ps |
| replica sleep through a local buffer | 0.070 ps | 0.020 ps |

What remains is a slow drift of vn and vp by about 0.05 mV. The replica spends half its time in each state while toggling and all of it in one state while held, so the charge on its starving gates differs on average, and the 10 ns isolation passes that difference on to the DAC filter within the 6 ns run. In lock the reference always toggles, so the offset is constant there and the loop takes it up.
