# Segmented DAC

The first DAC was binary-weighted with a 1-fin unit mirror at 0.33 µA, deep in weak inversion. Over 20 seeds of the specified mismatch (25 mV over the root of the fin count on every bias and DAC device) a step had 2.0 LSB sigma over all transitions at tt, and the worst carry went 10.7 LSB backward. Every figure here is from the schematic, by benches/dac.py run through `signoff sim` (see the end of the note for the bench entry).

## Design

The three upper bits are decoded into seven segments of 16 units by static CMOS gates inside idac.sp (segment j is on while code[6:4] exceeds j, segment 3 takes code6 itself). The four lower bits are binary (8, 4, 2, 1 units). The base (100 units), every segment and every bit is one stack of 16 nmos devices in series with its gate on nbias, whose fin count is its weight, and a switch of the same width on top. With the switch on top an idle stack discharges to vss through its own devices, so no node floats. The bias output diode is the same stack with its own switch, 6 fins wide.

The unit's relative current sigma is gm/I times 25 mV over the root of the stack length. A single stack swept alone (scratch runs, tt) gave:

| stack | unit current | gate | gm/I | unit sigma |
|---|---|---|---|---|
| 1 device | 0.33 µA | 0.22 V | 31 /V | 0.78 |
| 12 devices | 0.33 µA | 0.33 V | 16 /V | 0.12 |
| 16 devices | 0.33 µA | 0.35 V | 14 /V | 0.094 |
| 12 devices | 1.0 µA | 0.43 V | 8.9 /V | 0.075 |
| 16 devices | 1.0 µA | 0.46 V | 7.5 /V | 0.057 |
| 24 devices | 0.67 µA | 0.46 V | 7.7 /V | 0.048 |

A carry such as 15 to 16 switches 31 units (a segment on, 8, 4, 2 and 1 off), so its sigma is the root of 31 times the unit sigma. A numpy model of the step statistic over 20 seeds shows that the unit sigma must stay near 0.05 for no step over the seeds to go negative, while 0.3 LSB step sigma alone would allow 0.14. At 0.33 µA a unit that good needs about 32 devices in series, so the unit current is raised threefold to about 1 µA. The bias output diode goes from 21 fins to 6 (a third, less a seventh for the current that its pmos copies lose at the higher nbias), and the pmos diode that carries the DAC current goes from 7 fins to 20, nearly three times, so vp stays. The copy into the nmos diode stays at 7 fins and carries about the current of the first build, so vn stays.

The stack gate sits at 0.44 to 0.46 V. A longer stack or a higher unit current raises it further and takes the headroom of the bias output copies, which sit between vdd and nbias, and at ss the DAC stacks already lose saturation at the top codes, where vp falls to 0.23 V.

## Results

benches/dac.py, 20 seeds (seed k for sample k, every bias and DAC device in file order), schematic.

| design | corner | step sigma (LSB) | worst step (LSB) | nominal step sigma | unit current (µA) | nbias gate cap (fF) | bias and DAC power at code 64 (µW) | DAC devices |
|---|---|---|---|---|---|---|---|---|
| first build, binary, 1 fin | tt | 2.03 | -10.7 | 0.020 | 0.31 | 6.3 | 85 | 37 |
| first build | ss | 1.56 | -7.9 | 0.027 | 0.26 | 5.8 | | 37 |
| first build | ff | 2.46 | -13.9 | 0.018 | 0.39 | 7.0 | | 37 |
| attempt 1, stacks of 12, pmos diode 21 fins | tt | 0.189 | -0.54 | 0.006 | 0.94 | 149 | | 209 |
| attempt 1 | ss | 0.178 | -0.38 | 0.046 | 0.78 | 128 | | 209 |
| attempt 1 | ff | 0.196 | -0.65 | 0.003 | 1.17 | 182 | | 209 |
| attempt 2, stacks of 16, pmos diode 21 fins | tt | 0.151 | +0.49 | 0.009 | 0.92 | 207 | 152 | 257 |
| attempt 2 | ss | 0.139 | +0.56 | 0.062 | 0.73 | 177 | 125 | 257 |
| attempt 2 | ff | 0.164 | +0.43 | 0.004 | 1.14 | 254 | 196 | 257 |
| final: stacks of 16, pmos diode 20 fins | tt | 0.153 | +0.49 | 0.011 | 0.92 | 207 | 154 | 257 |
| final | ss | 0.143 | +0.56 | 0.070 | 0.72 | 177 | 126 | 257 |
| final | ff | 0.165 | +0.43 | 0.004 | 1.14 | 254 | 198 | 257 |

The first build's rows come from the bench's first form, one DC sweep over all codes with step-function bits, which converged for that design; its power at tt is from the final form. The unit current is the mean step. The nominal step sigma is that of the run with no mismatch. At ss it comes from the compression at the top codes: the mean step is 0.72 µA against 0.81 µA per unit of the base at code 0 (final design).

The stacks of 12 meet the 0.3 LSB sigma at every corner but leave a carry negative at each, as the model predicted (about half the chance of a clean 20 seeds at tt and less at ff). The stacks of 16 are monotonic over the fixed seeds at every corner, with the smallest step about 0.4 LSB. They cost 257 devices in idac.sp against a wish of well under 200: 12 stacks of 17 (204), 38 in the decoder and 15 in the diodes, bypass and sleep switches. Of the levers that lower the count, a higher unit current runs out of headroom and power, and a wider unit (2 fins) gains little in moderate inversion. The count is therefore a budget still missed, left to the loop's run-time account.

The price in power and wake is also paid here. Bias and DAC take 154 µW at code 64 and 205 µW at code 127 at tt, against 85 µW and 109 µW before and a budget of 150 µW. nbias carries 207 fF of gate at tt (254 fF at ff), which the bias output current of about 5.6 µA charges to 0.44 V in about 16 ns, some four reference cycles, as the review foresaw (G3). The standby bench's wake count has to take it.

## vn and vp against code

DC operating points from the same bench (no mismatch), before (first build) and after (final design).

| corner | code | vn before (V) | vn after (V) | change | vp before (V) | vp after (V) | change | current before (µA) | current after (µA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.3359 | 0.3347 | -0.4 % | 0.3387 | 0.3402 | +0.4 % | 33.3 | 93.4 |
| tt | 16 | 0.3451 | 0.3442 | -0.3 % | 0.3268 | 0.3279 | +0.3 % | 38.4 | 108.3 |
| tt | 32 | 0.3535 | 0.3529 | -0.2 % | 0.3159 | 0.3165 | +0.2 % | 43.4 | 123.1 |
| tt | 64 | 0.3686 | 0.3686 | +0.0 % | 0.2959 | 0.2958 | -0.0 % | 53.4 | 152.7 |
| tt | 96 | 0.3819 | 0.3826 | +0.2 % | 0.2780 | 0.2770 | -0.4 % | 63.1 | 182.0 |
| tt | 127 | 0.3934 | 0.3946 | +0.3 % | 0.2621 | 0.2603 | -0.7 % | 72.5 | 210.1 |
| ss | 0 | 0.3298 | 0.3275 | -0.7 % | 0.3202 | 0.3234 | +1.0 % | 29.3 | 81.2 |
| ss | 16 | 0.3402 | 0.3382 | -0.6 % | 0.3048 | 0.3077 | +1.0 % | 33.7 | 93.8 |
| ss | 32 | 0.3497 | 0.3478 | -0.5 % | 0.2906 | 0.2933 | +0.9 % | 38.0 | 106.2 |
| ss | 64 | 0.3661 | 0.3643 | -0.5 % | 0.2649 | 0.2677 | +1.1 % | 46.6 | 130.2 |
| ss | 96 | 0.3800 | 0.3778 | -0.6 % | 0.2418 | 0.2456 | +1.6 % | 54.9 | 152.8 |
| ss | 127 | 0.3916 | 0.3884 | -0.8 % | 0.2215 | 0.2270 | +2.5 % | 62.8 | 173.1 |
| ff | 0 | 0.3417 | 0.3390 | -0.8 % | 0.3592 | 0.3624 | +0.9 % | 42.0 | 114.2 |
| ff | 16 | 0.3500 | 0.3474 | -0.7 % | 0.3493 | 0.3523 | +0.9 % | 48.4 | 132.5 |
| ff | 32 | 0.3576 | 0.3552 | -0.7 % | 0.3401 | 0.3429 | +0.8 % | 54.7 | 150.7 |
| ff | 64 | 0.3716 | 0.3696 | -0.5 % | 0.3234 | 0.3258 | +0.7 % | 67.3 | 187.1 |
| ff | 96 | 0.3841 | 0.3826 | -0.4 % | 0.3083 | 0.3101 | +0.6 % | 79.7 | 223.4 |
| ff | 127 | 0.3952 | 0.3942 | -0.3 % | 0.2949 | 0.2960 | +0.4 % | 91.5 | 258.5 |

The largest change is vp at ss and code 127, 2.5 % (5.5 mV) high, where the stacks lose most current to compression. The current is about 2.8 times that of the first build, and the 20-fin pmos diode takes it at nearly the first build's density.

## Sleep and relock

Sleep, relock, the filter and the diodes' power-down are as in the first build. One operating point at tt, code 64 (scratch deck, final design): with sleep high vn is 0.3 µV, vp 0.69999 V, nbias 4 µV and the bias and DAC draw 11 nA from vdd; with relock high and sleep low vn and vp are 0.3686 V and 0.2959 V, as in the table above, and the decoder gives segment 0 on and segment 4 off.

## Temperature drift

The tuning bench (`signoff sim signoff/liemdll.toml tuning --corner tt`) gave no drift figure: with the final DAC it stops at "no band reaches 3.1 GHz" after the band ends (band 7 at code 0 runs at 3.34 GHz, band 0 at code 127 at 7.56 GHz), before the drift points. It was run as a copy with one worker instead of two, so that only one ngspice ran at a time (bench entry tuning_serial in the working copy of the configuration, not committed). The first build (commit f38128a, same copy of the bench) stops at the same point, so the failure lies in the band range and not in the DAC. Its band ends agree with the final design's within 1.1 %, which confirms the transfer in the ring's own terms:

| band | code 0, first build (GHz) | code 0, final (GHz) | code 127, first build (GHz) | code 127, final (GHz) |
|---|---|---|---|---|
| 0 | 5.523 | 5.470 | 7.533 | 7.562 |
| 1 | 5.053 | 5.003 | 6.924 | 6.952 |
| 2 | 4.682 | 4.637 | 6.401 | 6.427 |
| 3 | 4.395 | 4.353 | 5.999 | 6.023 |
| 4 | 4.022 | 3.984 | 5.444 | 5.465 |
| 5 | 3.814 | 3.777 | 5.187 | 5.207 |
| 6 | 3.583 | 3.547 | 4.893 | 4.913 |
| 7 | 3.373 | 3.337 | 4.719 | 4.739 |

In its place the DAC current at a fixed code was compared between the first build and the final design at 5, 25 and 45 C (tt models and supply, DC operating points of benches/dac.py, no mismatch). The ring sees the DAC only through vn and vp, which follow this current through diodes of the same density in both designs.

| design | code | current 5 C / 25 C | current 45 C / 25 C |
|---|---|---|---|
| first build | 0 | 0.9762 | 1.0243 |
| first build | 64 | 0.9770 | 1.0233 |
| first build | 127 | 0.9777 | 1.0224 |
| final | 0 | 0.9820 | 1.0175 |
| final | 64 | 0.9827 | 1.0166 |
| final | 127 | 0.9843 | 1.0145 |

The final current rises about 0.7 % less over 20 C than the first build's. In DAC units that is 0.6 codes at code 0, 1.0 at code 64 and 1.8 at code 127, so the drift at a fixed code moves by at most about 2 codes from the first build's 4 codes measured, within the 8 budgeted, but in which direction depends on the band: the fast bands need a current that rises, the slow bands a flatter one (doc/notes/ring-bias-ctat.md). The lower rise comes from the pmos copies of the bias, which now keep less drain voltage, and from the stacks' larger gate drive. The figure stays to be confirmed by the tuning bench once the band range is back.

## Failures met

| seen | cause | fix |
|---|---|---|
| A DC sweep of all 128 codes with step-function code bits needed gmin stepping at every point and aborted at tt seed 5, code 117, after 7 minutes (stacks of 12) | a switch gate that jumps by vdd leaves no solution near the last one that Newton reaches, with long stacks whose inner nodes start at 0 V | the lower bits ramp from one code to the next over 4 sweep points |
| With ramped bits the sweep still aborted at ff, code 111.875 | the thermometer decoder turns a small input step into a full output jump | the sweep runs one block of 16 codes at a time with the upper bits held by alter, so the decoder never switches inside a sweep |
| A transient with each code held 20 or 100 ns read code 32 0.14 µA above its operating point | a slow tail in the settling, which the hold did not reach | dropped, the block sweep gives the operating point |
| At ff every block still hit points where gmin stepping failed | idle decoder and switch nodes float at -40 C | `.options rshunt=1e9` in the bench deck, 0.3 nA a node, a thousandth of a unit; it moves the current by 0.1 % at every code alike, which the step statistic divides out |
| The bias output lost 17 % of its current with a 7-fin stack of 12 at first (vp 4 % high at tt, scratch run) | nbias rose from 0.22 V to 0.40 V and the pmos copies of the bias lost drain headroom | the bias diode is 6 fins, and the pmos diode 20 |

## Bench

`step_statistics(corner, seeds, folder)` returns sigma_lsb, worst_lsb and mean_error_lsb, and `main()` prints the nominal figures, the gate capacitance on nbias (the sum of cgg of every device whose gate is nbias, at code 64), the power and the statistics. It ran through a bench entry added to a working copy of signoff/liemdll.toml and not committed:

```
[[bench]]
name = "dac"
command = "python3 -m benches.dac"
cell = ["bias", "idac", "inj_mux", "starved_inv", "band_bank", "refbuf", "pdbuf", "bbpd",
        "clkbuf", "prescaler", "swallow", "retime", "outbuf"]
minutes = 20
```

A run of 20 seeds took 4.1 minutes at tt, 2.4 at ss and 9.0 at ff with the final design (one ngspice at a time), above the aim of 3 minutes: most of the time goes into gmin stepping at the first point of each block, and at ff at points inside the blocks.
