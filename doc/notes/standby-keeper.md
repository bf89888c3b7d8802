# Standby with an nbias keeper

The plan keeps a low-current bias alive in standby so that nbias stays charged, and asks the DAC and filter to restart within 3 reference cycles at every corner. The keeper is in the design. The restart is not: the wake count is 6 cycles at tt, 10 at ss and 5 at ff (standby bench, schematic), and the model's relock still misses 16 cycles, with 17, 26 and 18 cycles at tt, ss and ff (doc/notes/model-relock.md).

## Design

**Keeper.** In standby the main bias is off as before and a keeper holds nbias. A 1-fin pmos, on in standby alone, feeds 256 kΩ into a diode stack of 16 one-fin devices, one fin of the bias's six-fin output stack, through a 1-fin switch that is closed in standby alone. The stack carries about 1 µA, near the output stack's current a fin at tt, so nbias sits 3 mV above its working level at tt and 15 mV below it at ss in the scratch runs below. The old 2-fin pull-down of nbias in sleep is gone. Kept whole, the bias would draw about 15 µA (15.6 µA at tt and 17.9 µA at ss in the scratch runs below).

**Code gating.** With nbias held, the DAC's unit stacks would conduct in standby from sum, which is pulled to vdd, so each code input passes through a NAND with the DAC's inverted sleep and an inverter before it reaches the decoder and the switches. The base stack already had its own sleep switch.

Awake, the keeper's feed and switch are off and the gates pass the code, so the loop sees the same DAC and bias. The changes add the keeper stack's 16 fins of gate and two off devices to nbias, and two minimum gates to each code input. The tuning bench at tt gives the same figures as before to within 0.0001 GHz and 0.003 code (below).

## Figures

Standby bench, `signoff sim signoff/liemdll.toml standby --corner C` on commit 6ef97f1 (schematic, 2026-12-24), against the runs on the present ring before the keeper (doc/notes/standby-wake.md, run E and the run of 2026-12-24 at tt).

| corner | band, code | current_ua, before | current_ua | bias block (µA) | wake_cycles (nbias, vn, vp), before | wake_cycles (nbias, vn, vp) | replica (vn, vp) | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 2, 56 | 1.0230 | 2.0103 | 0.9646 | 10 (7, 10, 8) | 6 (5, 6, 6) | 6, 6 | 6.78 |
| ss | 1, 93 | 3.9898 | 5.6303 | 0.8403 | 15 (9, 15, 11) | 10 (5, 10, 7) | 11, 8 | 6.57 |
| ff | 4, 84 | 1.0799 | 2.5931 | 1.3330 | 7 (6, 7, 6) | 5 (5, 5, 5) | 5, 5 | 14.81 |

The ss and ff runs before the keeper ran at band 0 code 111 and band 4 code 101. At ss the replica's vn gate settles a cycle after vn, and wake_cycles leaves it out, as before. The idac block draws 0.6538 µA against 0.118 µA before, the leakage of the unit stacks whose gates now sit at nbias behind their open switches, at ss.

The tuning bench at tt (`signoff sim signoff/liemdll.toml tuning --corner tt`, schematic, 2026-12-24) on commit 6ef97f1 and on the commit before it, f265a89, whose figures are those of the README:

| figure | f265a89 | 6ef97f1 |
|---|---|---|
| fmin_ghz | 1.4455 | 1.4455 |
| fmax_ghz | 7.8794 | 7.8795 |
| overlap_pct | 58.18 | 58.18 |
| duty_min_pct, duty_max_pct | 47.57, 52.44 | 47.57, 52.44 |
| drift_codes | 2.56 | 2.56 |
| period_shift_ps | 0.033 | 0.033 |
| pin_slope_mv_per_ps | 7.68 | 7.68 |
| lock_band, lock_code | 2, 56.779 | 2, 56.776 |
| code_gain_pct | 0.3811 | 0.3811 |
| codes_above | 70.221 | 70.224 |

Every ring run of the bench moved by 0.0002 GHz or less (band 2 code 57 from 5.0042 to 5.0043 GHz), which moves the lock code by 0.003 code. The keeper adds gate load and off-state leakage to nbias, and the removed pull-down took its leakage away. Which of them moved the runs was not looked into.

## Why the restart takes more than 3 cycles

Three things set the count, read from the cycle means of the standby bench at tt:

| cycle after the wake | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| nbias (mV from final) | +37.3 | +11.4 | +3.45 | +1.05 | +0.32 | +0.09 |
| vn (mV from final) | -227.7 | -78.3 | -21.5 | -5.58 | -1.37 | -0.32 |
| vp (mV from final) | +166.5 | +30.6 | +4.00 | +0.06 | -0.23 | -0.12 |

The unit stacks' inner nodes sit at vss while their switches are open, and when the switches close the rising inner nodes lift nbias by about 60 mV through the gate capacitance, which then falls by about 3.3 times a cycle, the nbias node's time constant of about 3.6 ns. vn starts from vss and is filled through the 14-fin copy, a third of the DAC current, into 0.8 pF, which takes about 4 cycles at tt by charge alone, and its tail follows the 4-fin bypass gates, which at vn near 0.32 V have only about 0.35 V of drive (about 4.8 ns at ss). vp settles with nbias.

## Attempts at 3 cycles

Scratch decks of the bias and idac, with refbuf and five starved_inv copies asleep as the load on vn and vp, 6 cycles of standby and 30 of wake, code 56 at tt and 93 at ss, settled against the bands of the standby bench's earlier logs (schematic, 2026-12-24, decks not kept). They agree with the bench within a cycle (the base row against 10 and 15 in the bench). None of them is in the design.

| deck | standby current (µA) | tt (nbias, vn, vp) | ss (nbias, vn, vp) |
|---|---|---|---|
| before the keeper | 0.05 (tt), 1.75 (ss) | 7, 9, 8 | 8, 13, 10 |
| whole bias alive, code held off in standby | 15.6, 17.9 | 5, 6, 5 | 6, 10, 7 |
| the same with 32-fin bypass gates | 15.6, 17.9 | 5, 5, 5 | 6, 7, 6 |
| the same with the bias output branch four times wider | 32.5, 32.6 | 1, 4, 2 | 2, 6, 3 |
| the keeper (the design) | 1.04, 2.94 | 5, 6, 5 | 5, 10, 7 |
| the keeper and 32-fin bypass gates closed for 10 ns after the wake | 1.04, 2.94 | 5, 6, 6 | 5, 8, 7 |
| the keeper at 1.0 MΩ, nbias 93 mV low in standby | 0.43 (tt) | 5, 8, 6 | not run |

Held filter capacitors do not help a wake after 20 °C of drift. A 0.8 pF node isolated by an off 4-fin transmission gate from a node at vss lost 0.45 mV a microsecond at tt and 7.3 mV a microsecond at ss (scratch transient, 2 µs), against a quarter code of about 0.09 mV, so the held state is gone long before the die can drift 20 °C.

Wider bypass gates, a wider bias output and a smaller filter capacitor each act while relock is high or in tracking, so the loop bench would see a different circuit, and they were not made. A window that closes wider gates only after a wake kept the loop's circuit, but gained 2 cycles at ss and none at tt. Later attempts, with the DAC's copy path and the bias output boosted in such a window, are in doc/notes/standby-restart.md.
