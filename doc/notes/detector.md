# Bang-bang phase detector

## Design

The detector compares the ring's own edge with the reference edge at the two input pins of the injection mux. Each pin drives one pdbuf, two inverters with an input stage of 12 n-fins and 6 p-fins, and the two buffers are identical. The input is as wide as the pin load allows, since its threshold offset reaches the pin almost whole (detector-random-offset.md), and its threshold sits below mid-supply, nearer to where the mux pull-down starts. The buffered ref_g is the detector clock and the buffered fb is its data.

bbpd is a StrongARM sense amplifier clocked by clk followed by an SR latch. While clk is low, its outputs and internal nodes are reset to the supply. The input pair compares d with clk itself. When clk rises, the tail turns on while both inputs ramp, and the side whose gate is higher discharges first. If the ring's edge came first, d is above clk during the ramp, the data side falls and early is set. Both sides are buffered by an inverter before a latch of two NOR gates, which holds the decision while clk is low. early is read by the logic on the next rising edge of ref_r.

A comparison of d against a mid-supply level would balance where d crosses that level at the amplifier's sampling instant, which lies an aperture delay after the clock edge and moves with corner and edge rate. Comparing d with clk makes the amplifier balance where the two buffered edges coincide, whatever its aperture delay. A scratch variant with a mid-supply level flipped 11.9 ps away from coincidence at band 0 and tt (detector-mid-level-reference.md).

A mirror amplifier clocked by d, with the same devices, its own buffers and latch, and the roles of clk and d swapped, makes the load on d equal to the load on clk at every instant of the edge. The two pdbuf outputs therefore carry the same load without a dummy. The mirror fires on every ring edge and its output is unused.

| port | direction | function |
|---|---|---|
| clk | in | buffered ref_g, a pulse of about half a ring period every reference cycle |
| d | in | buffered fb |
| early | out | high when fb rose before ref_g, held while clk is low |
| vdd, vss | supply | |

## Offset bench

The bench (`python3 -m benches.mismatch`) drives both mux pins as in the IP. fb comes from a running ring, the mux, stage 2 (two copies) with one band bank, the clock buffer and the output buffer (into 20 fF) on n2, and stage 3 (three copies) with the other band bank on fb, released from the sleep of stages 2 and 3. ref_g comes through refbuf, its input buffer and replica stage, from a source with 20 ps edges through 1 kΩ, and ref_r drives a logic input. Each pin carries its mux data stack, one pdbuf and its wire, n1 carries the retime tap, the detector drives one logic input, and the selects come from sources through 1 kΩ. The starving gates are held at the voltages that the bias and the DAC give at the operating code, found by an operating point at the corner, behind the DAC's 20 kΩ and 0.8 pF filter.

The operating band ends are found as calibration finds them, from short runs of the same ring running free with sel low. Each band from 0 up is tried at code 112, and the slowest band that runs above the target is kept, then the code is searched by interpolation between bracketing codes and the lowest code found at or above the target is kept. The targets are 5.0 GHz and 3.0 GHz. A ring whose fb does not pass 20 % and 80 % of the supply is rejected. One closed run at each end then gives the time of the test edge, the third rising fb edge after the release, and the delay of the reference path.

The reference source gets one pulse, after a low that lasts from the operating point, as the 250 MHz reference is low for 2 ns before each rising edge. A closed run (sel held low) gives the n1 edge that the ring makes through the fb stack. In the other runs the select window opens 10 ps after n1 rises before the test edge, as the retime block does, and n1 falls through the reference stack. The skew under test is the fb pin time minus the reference pin time that the calibration run predicts.

The decision is read from the amplifier output that first falls below 10 % of the supply, and early must end at the same value. The skew is searched by bisection with a fixed count of steps: 8 steps over ±4 ps without mismatch (0.031 ps) and 8 steps over ±12 ps for a mismatch sample (0.094 ps). Each search is centred by one window run, at the skew where the pins of that run would sit at zero pin skew, or at the nominal flip's pin skew for a sample, since opening the window moves the ring's own fb edge (detector-bench-present-ring.md). A window that holds no flip is doubled, twice at most. The offset is the time of the ring's own n1 edge minus the time of the injected n1 edge at the flip, so it holds the detector, both buffers, both mux paths and the difference between the stage 3 and replica edges. A positive offset means that the loop locks with the ring's own edge behind the reference.

Mismatch is applied through the BSIM-CMG instance parameter delvtrand, set by `alter` before the transient, to every device of bbpd, both pdbuf instances and inj_mux, the replica stage of refbuf (its devices named as those of starved_inv) and stage 3. A positive delvtrand raises the drive of both device types like a gate overdrive of the same size (checked at tt on a 4-fin device, where 25 mV of delvtrand gave exactly the current of 25 mV more gate voltage). Each device draws from a normal distribution of 25 mV over the root of its fin count, sample k from seed k, cell by cell in the order bbpd, pdbuf, inj_mux, replica, stage 3, each cell's devices in file order over its instances.

Seeds 0 to 2 run at both band ends. The remaining seeds, 3 to 19, run only at the end where the size of the nominal offset plus three times the rms spread of the first three about it is larger, since twenty samples at both ends would double the bench's time. The bench log says which end that was and gives both spreads.

| figure | meaning |
|---|---|
| static_phase_error_ps | size of the mean plus three sample sigmas of the signed offsets over the 20 samples at the sample end |
| offset_mean_ps | signed mean of those 20 offsets |
| offset_sigma_ps | sample sigma of those 20 offsets |
| nominal_offset_ps | offset without mismatch at the band end where it is larger in size, with its sign |
| pin_slope_mv_per_ps | the slowest rising pin edge, fb or ref_g, 20 to 80 % of the supply, at both ends without mismatch |
| fast_band, fast_code, slow_band, slow_code, sample_end_band | the operating band ends and the end the samples ran at |
| dac_step_sigma_lsb, dac_worst_step_lsb | from benches.dac.step_statistics over the same seeds; the bench fails if that module is missing |
| clock_to_early_ps | clk rising to early rising for a ring edge 10 ps early at the fast end, latch preset late |
| metastable_window_ps | at tt only, the bisection interval around the flip after 14 steps over ±2 ps, once with each preset |
| slowest_resolve_ps | at tt only, the longest time from clk to early at the skews closest to the flip |

When slowest_resolve_ps is below 200 ps, the skew range in which the detector takes longer than 200 ps lies inside metastable_window_ps.

## Results

The figures of the present ring, with stage 2 doubled and wide band switches, are in detector-bench-present-ring.md. The figures below are from the schematic, each from `signoff sim signoff/liemdll.toml mismatch --corner X` on the front end of 888e94b with the detector of attempt 2 (pdbuf input 12n and 6p, output 16 and 16, bbpd pair, tail and mirror 24 fins), and the delivered attempt 3 at tt (pdbuf output 24 and 24, bbpd pair, tail and mirror 48 fins). benches.dac was not on main, so every run stopped after the detector figures with the DAC missing and printed no DAC figure. The tt run picked its sample end by the pilot spread alone, an earlier rule; by the present rule (nominal size plus three pilot spreads, 4.35 ps fast against 4.65 ps slow) it would have sampled the 3.0 GHz end.

| corner | 5.0 GHz end | 3.0 GHz end | sample end | nominal offset, fast and slow | pin slope (slowest) | offset_mean_ps | offset_sigma_ps | static_phase_error_ps | clock_to_early_ps | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | band 4 code 108 | band 7 code 36 | 5.0 GHz | -1.10, -1.52 ps | 17.96 mV/ps | -1.44 | 0.64 | 3.35 | 30.5 | 948 s |
| ss | band 0 code 45 | band 7 code 50 | 3.0 GHz | -1.66, -3.27 ps | 11.07 mV/ps | -3.78 | 0.98 | 6.72 | 42.5 | 1182 s |
| tt, attempt 3 | band 4 code 108 | band 7 code 36 | 3.0 GHz | -1.04, -1.50 ps | 18.02 mV/ps | -1.78 | 0.58 | 3.53 | 30.0 | 1089 s |
| ff | band 7 code 93 | band 7 code 25 | 3.0 GHz | -0.97, -1.58 ps | 27.52 mV/ps | -1.84 | 0.44 | 3.17 | 22.6 | 1019 s |

The static phase error misses the specification's 2 ps at every corner, and the offset without mismatch is far above the 0.3 ps budget for the systematic residue. Most of it is not the detector's: at the flip the pins cross mid-supply within 0.7 ps of each other, and the rest comes from the two mux branches and the different edges of stage 3 and the replica (detector-systematic-offset.md). The slowest pin is fb at the 3.0 GHz end, 18 mV/ps at tt and 11 mV/ps at ss against the 25 mV/ps target (27.5 at ff), while ref_g rises at 29, 23 and 33 mV/ps there. The random part, 0.64 ps sigma at tt and 0.98 ps at ss, is above the 0.5 ps budget, and 0.44 ps at ff meets it (detector-random-offset.md).

At tt both presets flip inside the same 0.000244 ps interval (14 steps), and at the skews closest to the flip early still moved within 63.4 ps of the clock (58.8 ps with attempt 3), so the skew range in which the detector takes longer than 200 ps is narrower than that interval.

Before the reference path was driven as in the IP, the sign-off run of `make test` gave offset_mean_ps (then the offset without mismatch) of -0.65, -0.59 and 0.68 ps and static_phase_error_ps (then from magnitudes) of 10.9, 11.6 and 10.4 ps at tt, ss and ff.
