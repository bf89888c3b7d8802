# Tracking bandwidth

The tracking loop's bandwidth is the −3 dB frequency of its jitter transfer, measured on the loop model closed with the logic, and the specification limits it to 5 MHz at every corner. With the tracking step of 2^-6 code the measured bandwidth was 9.547 MHz at tt, 8.632 at ss and 7.690 at ff. The step is now 2^-8 code (gain index 11), which gives 2.244, 2.614 and 1.258 MHz. Every figure in this note is from the model.

## Method

tests/rtl/model_transfer_tb.sv closes liemdll_ctrl around model/liemdll_model.sv under Verilator and starts it from OVERRIDE at the tracking gain, in the band that the band search keeps for N at 250 MHz and at the code where that band runs at N times the reference. The modulator dithers the DAC as in lock. The reference phase moves as a sine through reference_shift, 4 ps from 5 MHz up. Below 5 MHz the amplitude rises to keep the same largest period change, 0.50 ps, so 40 ps at 0.5 MHz, because a phase of a few ps there moves the period by less than the loop's own wander lets a window resolve. Every modulation period is a whole number of reference cycles, from 500 (0.5 MHz) to 8 (31.25 MHz).

The model's ring period carries white Gaussian noise from its own fixed-seed generator, sized so that its sum over the 20 ring cycles of one reference period has the noise budget's jitter_rms_ps at the corner. The framed edge at N = 20 then sees the same σ as the linearised figure, and at N = 12 sqrt(12/20) of it.

| corner | jitter_rms_ps | noise a ring period (ps rms) |
|---|---|---|
| tt | 1.321 | 0.2954 |
| ss | 0.837 | 0.1872 |
| ff | 1.823 | 0.4076 |

The bench prints one line per framed injection. model/transfer.py takes the reference period P[k] from the reference edges and the ring's own time over the same cycle as P[k] + e[k] less the noise that the ring accumulated over it, e[k] being the injected-edge error. After 400 settling cycles a lock-in over whole modulation periods, 40000 cycles or more and at least eight periods, gives their complex ratio at the modulation frequency. That is the transfer from the reference's phase to the ring's own phase, the one the injection does not realign, and the ring's noise is left out of the output only because it does not come from the stimulus. A run with a miss, a select-timed edge or a gain off the tracking gain after settling, or with a failed model check, fails. The −3 dB frequency is interpolated in dB against log frequency between the highest point at or above −3 dB and the next. Two rounds of six more whole periods inside that bracket refine it. A sweep that stays above −3 dB to its top gives its top as a lower bound.

The model bench measures the three N of the highest linearised figure and prints the highest measured one as bandwidth_mhz, since the noise at the framed edge and the dither do not order the N as the linearisation does. The linearised figure of model/bandwidth.py, the highest over N = 12 to 20, stays as bandwidth_linearised_mhz. `python3 -m benches.model --bandwidth-only C` measures one corner alone from the committed include and the recorded jitter, in 1.4 CPU minutes at ss (82 s).

tests/test_transfer.py holds the lock-in to a first-order loop, y[k+1] = y[k] + a (p[k] − y[k]), whose transfer a / (z − 1 + a) and −3 dB point are known in closed form. With 3 ps of noise on the edges the response matches to 1e-4 in magnitude and 1e-3 rad in phase, and the sweep's crossing lies within 3 % of the closed form for a = 0.06, 0.12 and 0.3.

## Results

Runs of `python3 -m benches.model --bandwidth-only C` on 2026-12-24 (model), with the tracking gain index set in the logic as listed and the logic otherwise as committed.

| tracking step | tt | ss | ff |
|---|---|---|---|
| 2^-6 code (index 9), measured | 9.547 (N = 12) | 8.632 (N = 15) | 7.690 (N = 12) |
| 2^-6 code, linearised | 11.664 | 11.290 | 8.971 |
| 2^-7 code (index 10), measured | 5.292 (N = 12) | 5.529 (N = 15) | 3.121 (N = 12) |
| 2^-7 code, linearised | 6.307 | 6.876 | 3.592 |
| 2^-8 code (index 11), measured | 2.244 (N = 12) | 2.614 (N = 15) | 1.258 (N = 14) |
| 2^-8 code, linearised | 2.604 | 3.306 | 1.504 |

The linearised figures at ss and ff equal those of the sign-off run on 1e384b1 (11.290 and 8.971 MHz). Its tt figure, 7.866 MHz, used the jitter of that run's own noise budget rather than the recorded 1.321 ps, and the model bench's runs of 2026-12-23 (9.848, 9.265 and 7.913 MHz) used the tuning tables of 691168d.

At 2^-8 code every N from 12 to 20 was measured as well, in the same way. The highest lies at N = 12 at tt and N = 15 at ss, and at ff N = 14 (1.258 MHz) and N = 12 (1.256) lie within the scatter, all among the three N that the bench measures. Over N the figures run from 1.252 to 2.244 MHz at tt, 1.036 to 2.614 at ss and 0.953 to 1.258 at ff.

Ten windows of 400 periods at tt and 2^-6 code gave the magnitude at 10 MHz with a scatter of 1 %, so near 5 MHz a figure moves by about 0.1 MHz. Where the response crosses −3 dB slowly, at ff near 1.3 MHz, an earlier refinement with every whole period in the bracket gave 1.425 MHz against 1.256.

The noise is a choice. With the ring's own white cycle jitter alone from the noise budget note (0.191 ps at tt and 0.146 ps at ff a ring period), 2^-8 code gives 2.630 MHz at tt (N = 12) and 1.691 at ff (N = 12). With no period noise at all, which leaves the dither as the detector's only noise, it gives 3.037 MHz at tt (N = 12), 4.340 and 4.323 at ss (N = 20 and 15) and 1.718 and 1.469 at ff (N = 14 and 12), so the step holds the row without the noise, by 0.66 MHz at ss.

## Step

2^-7 code left tt at 5.292 MHz and ss at 5.529 MHz, so the tracking step is 2^-8 code, gain index 11, the integrator's least significant bit. The 8 fraction bits hold it exactly (a step of 2048 >> 11 = 1), and the modulator takes all 15 bits of the code. TrackingGain is 11 in rtl/liemdll_integrator.sv and rtl/liemdll_lock_detect.sv, and model/bandwidth.py and model/lock.py read it from there. The slew at the tracking gain falls four times, to 0.004 code a cycle, and the run of 128 equal decisions that signals loss of lock now spans half a code instead of two.

The logic bench (`python3 -m benches.logic`, model, 2026-12-24) passes at 2^-8 code with unknown_outputs = 0. The before column ran with gain index 9 on the same logic.

| figure | tt | ss | ff |
|---|---|---|---|
| failures | 0, 0 | 0, 0 | 0, 0 |
| relock_cycles, worst | 17, 17 | 15, 15 | 20, 20 |
| cold start lock, N = 12 to 20 (cycles after enable) | 20718 to 20738, 20737 to 20750 | 20744 to 20754, 20746 to 20796 | 20698 to 20725, 20712 to 20732 |
| lock after a wake from standby_retention (cycles) | 86, 89 | 92, 131 | 56, 75 |
| loss by run after a 1 % step (cycles) | 132, 132 | 130, 132 | 130, 130 |
| loss by rail 127 and rail 0, lock codes 0.3 code from the rail (cycles) | 16 and 32, 112 and 116 | 16 and 46, 112 and 132 (failed) | 8 and 24, 8 and 112 |
| loss by rail 127 and rail 0, lock codes 0.1 code from the rail (cycles) | 62 and 66 | 62 and 98 | 8 and 62 |

The relock cases of the model bench with the committed include's drift (`python3 -m benches.model --relock-only C`, model, 2026-12-24) give the same worst relock before and after, 17 cycles at tt, 15 at ss and 20 at ff, since the relock count ends within 2 codes, long before the tracking gain. Only the heated case from the highest code at ff moved, from 19 to 14 cycles. The lock from preset codes (`python3 -m model.lock --corner C`, model, 2026-12-24) reaches the tracking gain a few cycles later, and tt keeps its lock with less margin on the error.

| corner | locked | worst error of the last 16 (ps) | code less lock code | tracking gain at cycle |
|---|---|---|---|---|
| tt, 2^-6 code | 1 | -4.421 | +0.2516 | 48 |
| tt, 2^-8 code | 1 | -4.787 | +0.2477 | 51 |
| ss, 2^-6 code | 0 | -10.116 | +0.6096 | 62 |
| ss, 2^-8 code | 0 | -9.560 | +0.5979 | 77 |
| ff, 2^-6 code | 1 | +1.710 | -0.0633 | 47 |
| ff, 2^-8 code | 1 | -1.859 | -0.0125 | 50 |

The rail cases of the logic bench lock at the tracking gain near a rail and then move the reference so that the code must pass it. From a lock code 0.3 code inside the rail, the code took 132 cycles to reach the rail at ss at 2^-8 code, after the run of 128 equal decisions had already set loss of lock, so the case failed its bound of 120 cycles, which is there to show that the rail itself sets loss of lock. The cases now lock 0.1 code inside the rail (codes 1.1 and 126.9 of band 2), where the rail sets it in 62 to 98 cycles. At ff the top case loses lock by its misses after 8 cycles, below the rail, before and after.

The directed sequencer test found with the smaller step that the modulator stepped the DAC from its last dithered code to the rounded code on the first edge asleep. The controller now gives the modulator its own output while asleep, except on the edge that loads a preset, so the DAC holds its code in standby.

## Not run

The model bench under `signoff sim` was not run after this change, since it runs two ring simulations at once beside the noise budget. Its relock figure comes from the drift of its own ring runs, and the relock runs above use the committed include's drift. The loop bench was not run either. benches/loop.py (TRACKING_GAIN = 9) and benches/liemdll_cosim.sv (TrackingGain = 4'd9) still expect gain index 9, so both must follow to 11 before the loop bench or `make behavioural` can reach the tracking gain. The loop bench's transistor run seeks from 1/32 code and must reach the tracking gain within 12 cycles, and it now needs three reversals for that where it needed one. The period noise is white, while the bias and DAC noise that dominates the budget is a slow rate noise, part of which the loop tracks.
