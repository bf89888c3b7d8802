# Simulating the divider benches

Three problems of ngspice with these circuits came up while the benches were written, and the benches work around each.

The time step collapsed to 1.25e-24 s at a breakpoint of a PULSE clock, several nanoseconds into a run, and ngspice stopped with "timestep too small" on the supply's branch. A print step below the maximum step did not cure it. Both benches therefore clock the dividers from a sine, which has no breakpoints, squared by a clkbuf driver and fed through a source resistance.

The operating point did not converge in some decks that hold many dynamic nodes, for example the divider with the retime block on its tc output, or the prescaler at ff, and at 0.6 V a singular matrix was reported on the way. The prescaler bench and the divider sweep therefore start from an all-zero operating point and ramp the supply in 100 ps with the dividers held in reset. In the ring decks of the divider bench only the divider and the retime block get such a ramped supply, since the DAC filter must start from its operating point, and a shunt on every node helps the rest (rshunt = 1e12 at first, 1e10 since the ff stop below). The free-running ring decks of sim/ring.py also failed at the operating point once the retime block loaded n1, because of their .ic on n1; the divider bench starts its ring instead by raising selb after the operating point.

Two more operating points failed at ff on the ring after the band banks moved to n2. The free-running ring deck did not converge at band 7 code 0 (trouble with node selb), where it converged at code 8, so the bench's code searches and its bottom counting run stop at code 4, the lowest code that the loop uses outside the modulator's dither. The select deck, which now carries the detector behind both detector buffers, did not converge with the detector on the steady supply (trouble with node ref) and converged with the detector on the ramped supply of the divider and retime, which is where it now sits; it only loads the buffers.

The simulator costs about 15 us for each device and time step with the 1 ps maximum step. The divider bench checks ten periods of each N from 12 to 20 at 1.1 times the ring's top, which is about 1600 input cycles through 280 devices; that run alone took over 13 minutes at tt. The bench therefore loads tc in that run with the retime block's two input gates instead of the whole idle block, saves only the probed nets, and runs it beside the ring, select and timed runs, so that at most two simulator processes run at once. The whole bench then took 18 minutes of wall time and 1801 s of simulator CPU at tt (run div_tt, 02:38 UTC).

The ss run of the divider bench (div_ss, 03:10 UTC) stopped on its last figure: in the 3 GHz select run (band 7 code 66) the run ended 450 ps after the last reference edge while n1 was still in its low phase, because after the 500 ps stall of a late period the ring's first cycle lasts over 400 ps at ss. The select decks now run 1 ns past the last reference edge. Everything that run reached was right: every ratio (ring top 5.45 GHz, bottom 2.24 GHz and ten periods of each N at 6.0 GHz), 20 edges in each 5 GHz period, no miss at lock or 10 ps early and a miss 183 ps early, and no control error.

## The ring-top operating point at ff

The divider bench at ff on the ring with both banks on n2 (run build/div_ff, 04:20 UTC) stopped in the operating point of its ring-top counting run, band 0 code 127, with "trouble with node selb". Scratch runs of that deck on the circuits of that run (commit 4ccc472, schematic, ff) found the cause.

The message names selb only because it is the first node that no source fixes. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, and every node but the source nodes ended as NaN. sel and selb, both low in the operating point, do not leave n1 floating: both select pmos devices of the mux are then on, the ring branch pulls n1 up through its fb stack (fb held low by the ring's sleep) and the reference branch through its ref_g stack (ref_g at 0), and the runs that converged put n1 at vdd.

| scratch run on the deck of the stop | operating point |
|---|---|
| as the bench wrote it, rshunt = 1e12 | failed, every free node NaN |
| selb held at vdd, so sel and selb complementary | failed the same |
| the digital supply at vdd instead of its ramp from 0 | failed the same |
| without the divider | converged |
| without the retime block on n1 and tc | converged |
| rshunt = 1e11 | failed the same |
| rshunt = 1e10 or 1e9 | converged by dynamic gmin stepping, n1 at vdd |

The failure needs both digital blocks, whether their supply is at 0 or at vdd, and goes with a shunt of 10 Gohm or less. The divider and the retime block hold many nodes that only the leakage of off devices ties to a rail, which is lowest at -40 °C, and with a shunt of only 1 pS on such nodes the operating-point search most likely lost its way on them; the runs above show the dependence on the shunt and on the two blocks, not the node that diverged first. The same deck on the present ring (stage 2 doubled, band switches six times wider) converged at ff with rshunt = 1e12, also only by dynamic gmin stepping.

Every deck of the divider bench now carries rshunt = 1e10, as the ring decks of the tuning bench do. Its 70 pA at vdd moves a 0.3 fF dynamic node by about 1 mV in a 4.5 ns reference period. The select drivers and supplies keep their ramps, since the operating point did not depend on them.

## The present ring

With the shunt, the divider bench completes at every corner on the present ring (stage 2 doubled, band switches six times wider). The runs are on commit b3fe937, from the schematic, and the times are when each run ended.

| figure | tt (18:07 UTC) | ss (17:36 UTC) | ff (17:02 UTC) |
|---|---|---|---|
| ring top, band 0 code 127 (GHz) | 6.732 | 5.076 | 8.463 |
| ring bottom, band 7 code 4 (GHz) | 1.484 | 1.216 | 1.896 |
| ratio_errors | 0 | 0 | 0 |
| edge_count_errors | 0 | 0 | 0 |
| ring at 5 GHz | band 2 code 116, 5.248 GHz | band 0 code 127, 5.081 GHz | band 4 code 118, 5.233 GHz |
| two stage delays at 5 GHz (ps) | 61.4 | 60.8 | 65.6 |
| worst rising n1 to rising sel (ps) | 23.6 | 30.9 | 18.2 |
| retime_margin_ps | 37.7 | 29.9 | 47.4 |
| miss_errors | 0 | 0 | 1 |
| n1_low_max_mv | 41.7 | 39.6 | 47.9 |
| control_errors | 0 | 0 | 0 |
| simulator CPU (s) | 2493 | 3223 | 2487 |

Every N from 12 to 20, the six with S above 0 among them, divided exactly in ten periods of tc and of div_out at 1.1 times the ring's top with the modulus loop closed, and the ring-clocked runs at the top (N = 19) and the bottom (N = 12) counted three periods each. The retime margin stays above the 15 ps bound at each corner. The miss error at ff is the timed period aimed at 36 ps early, which came about 41 ps early and read no miss, and whose printed offset is wrong (doc/notes/divider-miss-flop.md). A tt run on commit 1c21778 (16:30 UTC), with the 1 Tohm shunt, printed the same six figures.

## Stop time at a half step

In the sign-off run of `.ci/run` on commit 1e384b1 (schematic, 2026-12-23) the divider bench stopped at ss and ff with "timestep too small" at the very end of a run: the free ring at band 7 code 4 at ss stopped at 6.225 ns and the ring-clocked bottom case at ff at 27.705 ns, each half a 2 ps maximum step past the last time point. The stop had been rounded to a whole picosecond only. The same decks ran to the end with the stop at 6.226 and 27.706 ns, so every transient of the bench now ends on a whole maximum step.
