# DAC step tables through the standby code gates

The mismatch bench takes the DAC's step statistics from 128-code tables of the bias and idac cells over 20 seeds (benches/dac.py step_statistics). In the sign-off run of `.ci/run` on commit 022ca75 that part alone took 58.73 (tt), 29.58 (ss) and 56.34 (ff) CPU minutes, where the whole bench had taken about 14 a corner. Every figure here is from the schematic.

## Cause

Since the standby code gating (doc/notes/standby-keeper.md), each code input passes through a NAND with the DAC's inverted sleep and an inverter before the decoder and the switches. The DC sweep ramps the lower bits over 4 substeps a code (8 in the three lowest blocks), and through the two extra high-gain gates a gate output now jumps rail to rail within one substep. Newton from the last point fails, and ngspice falls back to dynamic gmin stepping.

Scratch runs on the decks of the sign-off run of 022ca75, seed 0 at tt:

| deck | CPU seconds | fallbacks to gmin stepping |
|---|---|---|
| the bench's sweep | 163 | about 172 |
| the same with the gates removed from a scratch copy of the cell | 9.5 | |
| 16 substeps in every block | not finished | 167 when stopped |
| itl2 raised to 100 or 300 | no faster | |
| one operating point per code, 128 with alter | 105 | at every point |

A transient with PWL code edges (100 ps or 1 ns ramps, gear, rshunt 1e9 to 1e12, KLU, reltol 1e-3, cshunt) stopped with "Timestep too small ... trouble with node xbias.sleepb" in one of the first code edges (at 5.55 ns with a 1 ns ramp), even without mismatch, while the same transient with static codes ran. With `set ngdebug` ngspice reports that node as NaN, and it is only the first node of the list. ngspice's OSDI interface evaluates the BSIM-CMG devices at the last Newton iterate in every mode, with no predicted state such as its built-in models take after a rejected step, so after one failed Newton every shorter retry starts from the diverged iterate and never converges. With a 5 ps largest step the same transient ran through its first 12 codes, in 47 CPU seconds.

## Fix

The bench now steps the codes in a transient (benches/dac.py held_deck). Each code is held for 100 ns, and its sample is the time point at the end of the hold, which the next edge's corner puts on the time axis. The bits that change move together over 60 ps, with a corner every 15 ps, and since ngspice shortens its step at every corner, no step across an edge exceeds about 8 ps. The largest step is 10 ns. The DAC's output filter (20 kΩ and 0.8 pF, 16 ns at tt) sets the hold, and every sample must have moved less than 0.01 LSB and 50 µV on vn and vp over the last 20 ns of its hold, or the table fails. A run that stops on its time step keeps the codes whose holds it finished, and the next run starts from an operating point at the first code it did not reach, at most six times a table. The sweep stays in benches/dac.py as the reference.

Scratch runs at ff (-40 °C) on the decks of the sign-off run of 022ca75, seed 0 unless named, with 100 ns holds:

| edges | order of codes | runs for one table | CPU seconds |
|---|---|---|---|
| 30 ps in one piece | rising | stopped at every fourth code, 7 runs reached code 27 | |
| 30 ps in one piece, itl4 100, or trtol 1, or reltol 1e-4 | rising | the same | |
| 30 ps in one piece | Gray | 7 runs reached 52 codes | |
| 30 ps in two pieces | Gray | 3 | 31.48 |
| 60 ps in three pieces, 20 ns largest step, 80 ns holds | rising | 2, and seed 1 stopped seven times | 28.61 |
| 30 ps in six pieces | rising | 2 | 38.90 |
| 60 ps in four pieces (the bench) | rising | 1 | 26.08 |

At tt, 10 ps edges in one piece stopped seed 0 at codes 48 and 96, where code4 changes with lower bits, and 30 ps edges in one piece did not stop it.

## Agreement

The held tables of the runs below against the sweep tables of the sign-off run of 022ca75, the largest difference over the 20 seeds and 128 codes (held less sweep):

| corner | current (LSB) | vn (mV) | vp (mV) | nbias (mV) | supply current (LSB) |
|---|---|---|---|---|---|
| tt | -0.000195 (seed 19, code 47) | -0.000601 | +0.000117 | -0.000139 | +0.0216 (seed 19, code 0) |
| ss | -0.002002 (seed 2, code 41) | -0.009960 | +0.009574 | -0.001734 | -0.0051 (seed 16, code 0) |
| ff | -0.000088 (seed 18, code 115) | +0.000201 | -0.000173 | +0.000050 | +0.0004 (seed 13, code 48) |

At tt the supply current differs by more than 0.001 LSB at code 0 alone, by 12.9 nA of 99.2 µA, within ngspice's branch current tolerance (reltol 1e-3). At ss the filter's time constant is 22 ns, so vn and vp are still 0.01 mV from their end at the sample, which moves the current by up to 0.002 LSB. At tt seed 0 the held table lies within 6.2e-5 LSB, 0.00031 mV on vn and 0.00006 mV on vp of 128 separate operating points (scratch run), and the sweep within 4.9e-5 LSB of them.

## Figures and run time

From `signoff sim signoff/liemdll.toml mismatch --corner C --out build/mismatch_C`, the corners one after another with two simulators beside other work, against the sign-off run of 022ca75 (every bench at once on 8 cores).

| figure | tt, 022ca75 | tt | ss, 022ca75 | ss | ff, 022ca75 | ff |
|---|---|---|---|---|---|---|
| dac_step_sigma_lsb | 0.1479 | 0.1479 | 0.1264 | 0.1264 | 0.1643 | 0.1643 |
| dac_worst_step_lsb | 0.3613 | 0.3614 | 0.4131 | 0.4131 | 0.3481 | 0.3482 |
| profile dac (CPU minutes) | 58.73 | 8.52 | 29.58 | 9.89 | 56.34 | 13.74 |
| cpu_minutes | 70.54 | 15.94 | 38.81 | 16.48 | 67.51 | 24.64 |

Over the 20 seeds the sigma is 0.147924 LSB against 0.147926 from the sweep at tt, 0.126357 against 0.126390 at ss and 0.164320 against 0.164319 at ff, and the worst step 0.361358 against 0.361341, 0.413053 against 0.413079 and 0.348201 against 0.348127, so at tt and ff the worst step's printed figure moves across a rounding boundary. Every other printed figure of the three runs equals that of the sign-off run of 022ca75, and no seed's table needed a second run. The tt run was on commit bd2da5d, the others on baf032c, which hold the same deck and the same reading.

A held table cost 25.6 (tt), 29.7 (ss) and 41.2 (ff) CPU seconds a seed in these runs, against an aim of 20. Scratch runs of single tables, at load averages of about 6 to 10, took 26.91 (tt seed 0), 26.05 and 24.60 (ss seeds 0 and 1) and 26.08 (ff seed 0), so much of the ff run's figure is the machine's load. The sweep took about 14 a seed before the gates, 4.85 CPU minutes at tt on commit 237b5f5 (doc/notes/mismatch-bench-run-time.md). Half of each code's 40 time steps go to its edge, and the rest to the doubling of the step from under a picosecond to 10 ns and the hold at 10 ns.
