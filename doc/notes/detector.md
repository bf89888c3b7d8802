# Bang-bang phase detector

## Design

The detector compares the ring's own edge with the reference edge at the two input pins of the injection mux. Each pin drives one pdbuf, two inverters with a two-fin input stage, and the two buffers are identical. The buffered ref_g is the detector clock and the buffered fb is its data.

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

The bench (`python3 -m benches.mismatch`) drives both mux pins with ring edges: a source through 1 kΩ feeds two starved_inv stages, each with its band_bank, on each pin. The pins carry the mux, one pdbuf and the band load as in the loop, n1 drives the next starved stage with its band load, and early drives one logic input. The starving gates are held at the voltages that the bias and the DAC give at mid code, found by an operating point at the corner, behind the DAC's 20 kΩ and 0.8 pF filter.

One closed-window run with long pulses measures the delays of the mux and the starved stages at a band, and their sum is the ring's half period there, which sets the drive of every run at that band. The band ends are band 0 and the slowest band whose ring still reaches 3.0 GHz at mid code, found from band 1 upward, since the loop uses no band that cannot reach the lowest output frequency. Both chains then get the same two pulses, the reference one shifted by the skew under test, so that both test edges have the same history. A closed-window run gives the n1 edge that the ring makes through the fb stack. In the other runs the select window opens 10 ps after n1 rises before the test edge, as the retime block does, and n1 falls through the reference stack.

The decision is read from the amplifier output that first falls below 10 % of the supply, and early must end at the same value. The skew is searched by bisection with a fixed count of steps: 8 steps over ±4 ps without mismatch (0.031 ps) and 10 steps over ±24 ps for a mismatch sample (0.047 ps). The offset is the time of the ring's own n1 edge minus the time of the injected n1 edge at the flip, so it holds the detector, both buffers and both mux paths. A positive offset means that the loop locks with the ring's own edge behind the reference.

Mismatch is applied to every device of bbpd, both pdbuf instances and inj_mux, through the BSIM-CMG instance parameter delvtrand, set by `alter` before the transient. A positive delvtrand raises the drive of both device types like a gate overdrive of the same size (checked at tt on a 4-fin device, where 25 mV of delvtrand gave exactly the current of 25 mV more gate voltage). Each device draws from a normal distribution of 25 mV over the root of its fin count, sample k from seed k, in the order of the netlist. The samples run at the slow band end, where the pin edges are slowest, since a threshold offset moves the decision by its size over the pin slope.

| figure | meaning |
|---|---|
| offset_mean_ps | offset without mismatch at the band end where it is larger in size, with its sign |
| static_phase_error_ps | mean plus three sigma of the absolute offset over 20 samples at the slow band end |
| clock_to_early_ps | clk rising to early rising for a ring edge 10 ps early at band 0, latch preset late |
| slow_band | the slow band end |
| metastable_window_ps | at tt only, the bisection interval around the flip after 18 steps over ±2 ps, once with each preset |
| slowest_resolve_ps | at tt only, the longest time from clk to early at the skews closest to the flip |

When slowest_resolve_ps is below 200 ps, the skew range in which the detector takes longer than 200 ps lies inside metastable_window_ps.

## Results

The figures below are from the schematic, each from `signoff sim signoff/liemdll.toml mismatch --corner X` on the cells as they stood when that run started. The static phase error misses the specification's 2 ps at every corner (detector-random-offset.md), and the offset without mismatch is above the 0.3 ps budget for the systematic residue.

| corner | slow band end | offset_mean_ps | static_phase_error_ps | clock_to_early_ps | bench CPU |
|---|---|---|---|---|---|
| tt | 4 | -0.72 | 12.1 | 30.7 | 1064 s |
| ss | 2 | -0.68 | 12.8 | 42.1 | 790 s |
| ff | 6 | -0.67 | 10.5 | 23.2 | 739 s |

At tt both presets flip inside the same 0.000015 ps interval, and at the skews closest to the flip early still moved within 64.3 ps of the clock, so the skew range in which the detector takes longer than 200 ps is narrower than that interval.

The sign-off run of `make test` on the final cells gave offset_mean_ps of -0.65, -0.59 and 0.68 ps and static_phase_error_ps of 10.9, 11.6 and 10.4 ps at tt, ss and ff.
