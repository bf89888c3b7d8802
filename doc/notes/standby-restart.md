# Restart within 3 cycles after standby

The plan asks the bias, DAC and filter to restart within 3 reference cycles of the wake at every corner, and the design does not. The standby bench on the present design gives 6 cycles at tt, 10 at ss and 5 at ff, and the ss run was repeated on commit 5da4f3d with the same figures, 5.6303 µA and 10 cycles (5, 10 and 7 for nbias, vn and vp, `signoff sim signoff/liemdll.toml standby --corner ss`, schematic, 6.21 CPU minutes). None of the changes below is in the design, since none reaches 3 cycles at ss and those that come close at tt and ff change the circuit that the loop sees awake.

## Cause

nbias sets the count. When the gated code closes the DAC's switches, the inner nodes of the unit stacks rise from vss and lift nbias by about 70 mV at tt through the stacks' gate capacitance. nbias then falls by 3.3 times a cycle at tt, 3.1 at ss and 4.1 at ff, a time constant of 3.4, 3.5 and 2.8 ns set by the bias output branch against the DAC's gates, and reaches its quarter-code band only in the sixth cycle. vn and vp refill from the rails through the bypassed filter. Where their path is made faster they follow nbias, so no change to the DAC alone gains a cycle.

A faster nbias needs more current at the output branch's density. The only sources of it are copies of the PTAT and CTAT mirrors, and at ss the bias does not restart cleanly with more gate load on pc. In the decks below, 5 more fins on pc were enough. The start-up node then toggled between 0.13 and 0.46 V and the CTAT loop's follower gate between 0.06 and 0.14 V, against 0.325 V settled, and nbias stayed 7 to 8 mV under its operating point 80 ns after the wake. The deck with the output branch four times wider did the same with a largest time step of 2 ps (start-up node 0.11 to 0.46 V), where the design's own bias settles, and the deck with 5 more fins settled with a largest step of 20 ps, so the oscillation is taken as the circuit's. The margin of the CTAT loop and its start-up at ss needs its own look.

## Attempts

Scratch decks of bias, idac and refbuf, with five starved_inv copies as the load on vn and vp, 6 cycles of standby and 20 of wake at the standby bench's band and code (56 at tt, 93 at ss, 84 at ff), counted as the bench counts them against operating points of the woken deck at code and code + 1 (schematic, 2026-12-24, decks not kept, about 40 CPU minutes in all). The first row agrees with the bench at every corner but vp at tt, which the bench counts a cycle later. The window is the time from the fall of sleep to the end of a one-shot made of an RC on sleep and a NAND with the inverted sleep, so it opens on a wake alone and every added device is off while sleep is low in steady state. The boosted mirrors and diodes have their gates switched and the bias's boosted stack a top switch like the output stack's, so each boosted branch runs at the density of the branch it copies.

| deck | tt (nbias, vn, vp) | ss (nbias, vn, vp) | ff (nbias, vn, vp) |
|---|---|---|---|
| the design | 6 (5, 6, 5) | 10 (5, 10, 7) | 5 (5, 5, 5) |
| window of about 6 ns at tt, DAC copy and nmos diode four times wider in it, 16-fin bypass gates on vn and vp in it | 7 (5, 7, 6) | 9 (5, 9, 7) | not run |
| the same with a window of about 28 ns at tt | 11 (5, 11, 5) | 16 (5, 16, 12) | not run |
| the 6 ns window, the bias output branch twice as strong in it | 6 (5, 6, 6) | not settled, nbias 7.2 mV low | not run |
| the 6 ns window, the bias output branch four times as strong in it | 6 (5, 6, 6) | not settled, nbias 7.3 mV low | not run |
| bias output branch four times wider, always | 7 (1, 7, 5) | not settled, nbias 7.7 mV low | 4 (1, 4, 3) |
| bias output branch four times wider, always, with the 6 ns window on the DAC | 4 (1, 4, 3) | not run | 3 (1, 3, 2) |

With the DAC's path boosted vn overshoots by 4.5 mV at tt and 5.0 mV at ss, because it follows the lifted nbias in the first cycles, and the window's end then leaves it to the unboosted filter. With the longer window the boost's end itself moved vn by 3.5 mV at tt and 7.2 mV at ss in the cycle mean, about 10 and 20 codes, since the copy and the diode boosts do not turn off together. A boost whose end can fall while the ring runs must turn off with no such step.

A wider bias output branch settles nbias in one cycle at tt and ff, and with the boosted DAC path the count is 4 at tt and 3 at ff. It changes the circuit awake, more output current and a lower nbias impedance at the same nbias, and at ss it needs a bias core that restarts with the extra load, so it is a change of the plan and not made here.

The smaller filter capacitor with a larger resistor was not tried, since it changes the filter awake and its noise, and held filter capacitors lose their charge long before the die can drift 20 °C (doc/notes/standby-keeper.md).
