# Mismatch bench through the retime block

The mismatch bench (benches/mismatch.py) now opens and closes the select window through the retime block itself, selb first, and takes the offset as the phase step that the injection leaves on the ring at the detector's flip, with the ring's own edge from the same run. The earlier bench opened the window from two sources with sel 10 ps before selb, the reverse of the retime, and took the ring's own edge from a run whose select never opened (doc/notes/detector-bench-present-ring.md, doc/notes/loop-reference-spur.md).

## Deck

Each run holds the ring released from the sleep of its stages, its band banks, the clock and output buffers on n2, the reference path (a source with one pulse through 1 kΩ into refbuf), both pdbufs, the detector with a logic input on early, and the retime block on n1 with ref_r, inj_en high and rst low. tc comes from a source with a 20 ps edge through 1 kΩ, crosses mid-supply 0.7 ring periods after the rising n1 edge before the one that sets sel, and stays high for two ring periods, as the swallow counter's terminal count does in the low phase of the prescaler's first period. The divider's own tc came 160 ps after that rising edge at ss with a 193 ps period (doc/notes/divider-retime-margin.md). The starving gates are held at the DAC's operating-point voltages through the DAC filter's 20 kΩ and 0.8 pF.

The retime block's dynamic nodes are held only by leakage at the operating point, so the deck sets them to the idle state with .ic and carries a 1 GΩ shunt on every node. Without the shunt gmin and source stepping failed, and the transient operating point that followed took about 21 s of a 33 s scratch run. Every later run of a band end starts from the free run's initial solution as nodesets.

Falling n1 edges are numbered from the ring's release. The reference replaces edge 3, the select opens on the rising n1 edge before it, and tc rises after the rising edge before that one, so edge 2 is the last edge that neither tc nor the window has touched. tc high makes the retime's edge latch switch on every rising n1, which lengthened the ring cycle by about 0.2 ps at tt, 5 GHz in a scratch run. The block is idle again from edge 6.

| run | length | what it gives |
|---|---|---|
| free run, once a band end, no mismatch | to falling n1 edge 8 and half a period, tc low | the ring's own edges, the reference path's delay, tc's timing, the free-run drift, the initial solution |
| decision run | to 120 ps after the later of the fb test edge and the reference pin | decision, pin skew, pin slopes, the window's order |
| whole run, one for each flip | as the free run | the phase step |

## Offset

The phase step is edge 2 carried forward at the period of edges 6 to 8 (a line through them), less edges 6 to 8, so a positive value means that the window and the injection moved the ring earlier. The same figure of the free run is subtracted. It is not zero, most likely because the DAC filter nodes (16 ns) are still settling after the ring starts, which was not checked, and it was +0.054 ps at the 5.0 GHz end and +0.199 ps at the 3.0 GHz end at tt, +0.293 and +0.224 ps at ss, and +0.165 and +0.579 ps at ff. The offset is the phase step at the middle of the last bisection step, from one whole run there, and it includes everything the window does to the ring in one reference period: the tc pulse, the select opening on a still-rising n1, the injected edge, and the window's closing. It keeps the bench's sign.

The flip is found in decision runs by bisection of the reference source time. Without mismatch the search is placed by one run at zero skew and covers ±4 ps in 7 steps (0.0625 ps). Each seed is placed by one run at the nominal flip's source skew, at the skew that puts the pins of that run at the nominal flip's pin skew, and covers ±3.2 ps in 6 steps (0.1 ps), moved by its own width toward the flip at most twice. The placing run is needed because a seed's ring period moves its own fb edge at the third cycle by up to 10 ps at the 3.0 GHz end, and the first tt run, which centred every seed on the nominal flip's source skew, moved 10 of its 23 windows, and with the placing run no window moved at any corner. delvtrand (25 mV over the root of the fin count, seed k for sample k) now also goes on the 65 devices of the retime block, after the 130 devices of the earlier bench, so those keep their offsets.

Two simulators run at once. The DAC steps take one for their whole run and the detector runs the other, and both once the DAC is done. The bench prints cpu_minutes, its own CPU time and that of every simulator it ran, the DAC's included.

## Time step

Each run takes a 2 ps maximum step. Scratch runs with the bench's functions at tt, band 2 code 82 (4.91 GHz), compared the step sizes on the nominal flip and three seeds (each seed centred on the nominal flip's source skew).

| seed | 1 ps: offset, flip pin skew | 2 ps | 4 ps |
|---|---|---|---|
| none | +6.427, -2.044 ps | +6.426, -2.034 ps | +6.354, -2.145 ps |
| 0 | +7.795, -1.580 ps | +7.808, -1.576 ps | +7.737, -1.736 ps |
| 1 | +5.476, -3.201 ps | +5.493, -3.172 ps | +4.712, -3.777 ps |
| 2 | +4.889, -2.949 ps | +5.038, -2.813 ps | +2.952, -4.406 ps |

At 4 ps the detector's decision moved by up to 1.5 ps of pin skew, so 4 ps is not used. At 2 ps the worst difference was 0.15 ps, and a run took about half the time of 1 ps.

## Figures

From `signoff sim signoff/liemdll.toml mismatch --corner C` on commit f287013 (schematic, present circuits, 2026-12-23). A first tt run on e56f309, whose seeds were centred on the nominal flip's source skew without the placing run, gave 14.6463 ps (mean +10.8296, sigma 1.2722 ps) with the same nominal figures, in 24.07 CPU minutes and 298 detector runs. Offsets and pin skews are in ps, the pin skew being fb less ref_g at mid-supply at the flip.

| corner | 5.0 GHz end | 3.0 GHz end | nominal offset, 5.0 and 3.0 GHz ends | flip pin skew, 5.0 and 3.0 GHz ends | sample end | static_phase_error_ps | offset_mean_ps | offset_sigma_ps | clock_to_early_ps | dac_step_sigma_lsb, dac_worst_step_lsb | cpu_minutes | detector runs |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | band 2 code 90 | band 5 code 62 | +6.3338, +11.1781 | -2.0379, -3.9875 | 3.0 GHz | 14.6836 | +10.831 | 1.2843 | 30.03 | 0.1534, +0.4872 | 21.51 | 251 |
| ss | band 0 code 106 | band 3 code 54 | -8.1524, +14.8209 | -1.1556, -3.9167 | 3.0 GHz | 19.0787 | +14.459 | 1.5398 | 41.78 | 0.1432, +0.5615 | 14.58 | 220 |
| ff | band 4 code 101 | band 7 code 78 | +4.9596, +13.5616 | -2.1570, -3.4869 | 3.0 GHz | 17.7426 | +13.178 | 1.5214 | 22.29 | 0.1653, +0.4250 | 26.48 | 221 |

The placing run at zero skew shows how far the tc pulse and the window move the ring's own fb edge against the free run, by +0.52 and +1.22 ps at the 5.0 and 3.0 GHz ends at tt, -0.81 and +0.45 ps at ss, +0.72 and +1.34 ps at ff, where the earlier bench's sel-first window gave 6.7 to 13.2 ps (doc/notes/detector-bench-present-ring.md).

At tt both presets flipped within 0.000244 ps (metastable_window_ps), and early moved within 62.78 ps of the clock at the closest skews. The 3.0 GHz end is band 5 at tt, where the earlier bench found band 6 code 109, because the retime block on n1 slows the ring (band 6 runs at 2.97 GHz at code 112).

The static phase error misses the 2 ps limit at every corner by a wider margin than the earlier bench gave (6.17, 12.98 and 6.14 ps). The 3.0 GHz end sets it, where fb rises at 7.4 to 7.7 mV/ps against ref_g at 27 to 38, and, as the earlier bench found, the fb branch of the mux reaches n1 later after its pin than the reference branch after its own. At the 5.0 GHz end at ss the offset changes sign. There the retime closes the window after the fb fall that follows the injection, the reference branch holds n1 low until sel falls, and the ring comes out of the injected cycle late (doc/notes/loop-reference-spur.md, The injected cycle at ss).

## Run time

The figures of this section are those of the bench in one piece. Its runs now start from one start-up run a seed, and its run time and its comparison with the locked loop on the present ring are in doc/notes/mismatch-bench-run-time.md.

cpu_minutes was 21.51 at tt, 14.58 at ss and 26.48 at ff, against the 15 CPU minutes a corner that the bench aims at, so only ss meets it. The DAC steps took 4.1, 2.4 and 9.0 CPU minutes in their own bench (doc/notes/dac-segmented.md), which leaves roughly 17, 12 and 17 minutes for the detector runs. At tt 28 of the 251 detector runs are the metastability search, run at tt alone. The 20 samples at the 3.0 GHz end take most of the rest, since each decision run there lasts about 870 ps, of which 750 ps bring the ring to its third cycle. At ff a run costs more at the same maximum step, for a reason not looked into. The wall time was 9 to 14 minutes a corner with two simulators.

## Against the locked loop

The locked tt loop is pulled back by about 7.4 ps a period on the present ring (doc/notes/loop-reference-spur.md). The bench's nominal offset at the 5.0 GHz end at tt is +6.33 ps, 1.07 ps less, so the two do not agree within 1 ps, though the bench now has the loop's sign and a size close to it, where the earlier bench gave -3.45 ps. The bench's flip lies at a pin skew of -2.04 ps, where the tt lock run's decisions flipped at about -2 ps. The open-loop runs of the same note gave a correction of 6.20 ps a period at a pin skew of -2.61 ps with a 2 ps step. The loop bench's 7.4 ps comes from a run at a 4 ps step, and at 4 ps the comparison above moved a flip by over a picosecond, so part of the difference may be the step. That was not checked.

## Random part

The spread of the offset has two parts, the detector's own offset, seen as the spread of the flip's pin skew, and the rest of the path from the pins to the ring. At the 3.0 GHz end over the 20 seeds a line through offset against flip pin skew has a slope of 1.27 at tt, 1.27 at ss and 1.52 at ff, with a correlation of 0.80, 0.78 and 0.83.

| corner, 3.0 GHz end | flip pin skew sigma | offset sigma | offset sigma about the line |
|---|---|---|---|
| tt | 0.81 ps | 1.28 ps | 0.79 ps |
| ss | 0.95 ps | 1.54 ps | 0.99 ps |
| ff | 0.83 ps | 1.52 ps | 0.88 ps |

An estimate of the detector's part from the devices on the pins, each device's threshold sigma (25 mV over the root of its fins) over the slope of its pin at the edge, summed in quadrature, gives 0.92 ps at tt against the 0.81 ps that the bench shows. It takes the mux's n-stack on each pin as one device at a third of the variance of one 16-fin device, 0.47 ps on fb at 7.74 mV/ps and 0.10 ps on ref_g at 37.5 mV/ps, each pdbuf input as its inverter's switching point with 0.6 of the nmos (12 fins) and 0.4 of the pmos (6 fins) shift, 0.77 ps on fb and 0.16 ps on ref_g, and the detector's 48-fin input pairs at about 0.08 ps for an assumed 60 mV/ps at the pdbuf outputs, which the bench does not measure. The pdbuf on fb and the fb n-stack carry nearly all of it, because fb is five times slower than ref_g. The rest, 0.79 ps at tt, comes from devices that set delays rather than thresholds at a pin edge (stage 3, the replica, the mux's drive into n1 and the retime's window timing) and was not split further. This is a hand estimate from the pin slopes of the nominal runs, not a simulation.
