# Window-miss flop threshold

The miss flop in the retime block samples the squared reference ref_r, delayed inside the block, on the rising sel. A reference that is early by e against lock reads as a miss when e exceeds a threshold of

e_th = (ref_r to sel in lock) - (how late ref_r may rise after sel and still read high) + (the delay inside the block).

The first term is the retime margin (sel to the ring's fb edge) less the delay from ref_r to ref_g through the replica stage. The plan asks for no miss within the select margin of lock and for a miss with the reference 30 ps early, so e_th would lie between 15 and 30 ps at every corner. The terms measured on the front end of 888e94b do not allow it.

| corner | sel to fb in lock | ref_r to ref_g | ref_r to sel in lock | late ref_r still read high | delay, two stacked pairs | e_th |
|---|---|---|---|---|---|---|
| tt | 42.6 ps | 22.4 ps | 20.2 ps | 5.2 ps | 20.2 ps | 35.2 ps |
| ss | 28.3 ps | 28.7 ps | -0.4 ps | 8.4 ps | 28.9 ps | 20.1 ps |
| ff | 52.7 ps | 18.9 ps | 33.8 ps | 3.6 ps | 15.0 ps | 45.2 ps |

The lock terms come from scratch select runs at 5 GHz (band 4 code 127 at tt, band 0 at ss, band 7 code 103 at ff), the read-high time from a scratch run of the retime block alone with ref_r stepped across sel in 3 ps steps, and the delay from a run of the two stages alone, all from the schematic. The lock term spreads over 34 ps between ss and ff, because the margin and the replica delay move in opposite directions, and the logic delays, slowest at ss, widen the spread further. Any delay puts e_th at ss below 15 ps or at tt above 30 ps: two plain inverters give 25.2, 5.9 and 37.5 ps, one stacked pair and one plain inverter about 31, 13 and 41 ps.

The delay therefore stays at two stacked pairs, which keeps e_th inside the margin at each corner (every select-timed injection reads as a miss) and at least 20 ps from lock (no false miss near lock). A reference 30 ps early reads as a miss at ss only, which the divider bench's miss_errors shows at tt and ff. Placing the threshold within 15 to 30 ps everywhere needs a sampling point that tracks the ring's fb edge rather than sel, for example a flop clocked from the fb detector buffer's output with an equal dummy on the reference buffer, which is a port change on the retime block.

In the divider bench's timed runs the reference came within 1.1 ps of lock and 9.6 ps early without a miss and 183 ps early with one at ss (div_ss), and 0.7 ps from lock without a miss and 167 ps early with one at tt (div_tt). The aims of 10 and 36 ps early were missed by up to 150 ps, because the ring's time from an injection to its Nth edge depends on how long n1 stalled before it; the bench judges each period by the offset it reached, so these runs did not probe the threshold itself, which comes from the scratch runs above.
At ff (div_ff) the reference 0.1 ps from lock and 18.0 ps early read no miss and 142 ps early read one.

On the present ring (stage 2 doubled, band switches six times wider) the divider bench printed miss_errors = 1 at ff and 0 at ss and tt (runs on commit b3fe937, doc/notes/divider-simulation.md). In each run the timed period aimed at 36 ps early printed an offset far beyond its aim, and that offset is wrong. The reference pulled n1 low so soon after the rising n1 that set sel that n2 turned back before fb rose, so the ring's own fb edge never came, and window_edges paired ref_g with the next fb edge, after the ring's stall. Taken instead from the rising n1 before sel plus the run's two stage delays, the offsets come out near the aim.

| corner | printed offset | offset from the rising n1 plus two stage delays | ref_r less sel | miss read |
|---|---|---|---|---|
| tt | -157.4 ps | -38.5 ps | -21.5 ps | yes |
| ss | -194.9 ps | -39.8 ps | -35.6 ps | yes |
| ff | -142.1 ps | -40.9 ps | -10.6 ps | no |

At ff ref_r rose only 10.6 ps before sel, inside the delay of the two stacked pairs, so no miss is what the threshold of about 45 ps predicts, and the reading counts as an error under the 30 ps bound whichever offset is used. The corrected offsets come from each run's timed waveform, read after the run (schematic). window_edges still assumes that the ring's fb edge survives an early reference, which fails once the reference is about 40 ps early.
