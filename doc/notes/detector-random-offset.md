# Detector: random offset against the static phase error budget

The budget gives the random part 0.5 ps sigma over every device that sees a pin edge, and the systematic residue 0.3 ps. The detector's own input pair does not set the random part. The first devices that see the ring edges at the mux pins do, the pull-down of each pdbuf input inverter and the fall drive of each mux path, because a threshold offset there moves the decision by about its size over the pin slope.

## Sensitivities

Each group of devices was given 10 mV of delvtrand, and the offset moved by the amount below (bench flip without mismatch, 8 steps over ±4 ps, tt, schematic, scratch runs `sensitivity.py` on the cells of main at f38128a, whose pins were slower than the target). The slow column is band 4 code 60 (4.96 GHz, rising pins fb 11.7 and ref_g 13.2 mV/ps), the fast column band 0 code 112 (7.51 GHz, 16.2 and 15.5 mV/ps). Sigma is the group's share of the offset sigma, the sensitivity times 25 mV over the root of the group's fins, all its devices drawn apart. The delivered pdbuf (2n and 2p input, 8 and 8 output) and bbpd (12-fin pair) were in place.

| group | devices x fins | slow, ps/mV | fast, ps/mV | slow sigma, ps | fast sigma, ps |
|---|---|---|---|---|---|
| pdbuf fb input n | 1 x 2 | +0.087 | +0.095 | 1.54 | 1.68 |
| pdbuf fb input p | 1 x 2 | -0.013 | -0.011 | 0.22 | 0.20 |
| pdbuf ref input n | 1 x 2 | -0.079 | -0.085 | 1.40 | 1.50 |
| pdbuf ref input p | 1 x 2 | +0.010 | +0.005 | 0.18 | 0.09 |
| pdbuf fb output pair | 2 x 8 | +0.014 | +0.017 | 0.09 | 0.11 |
| mux fb n data stack | 3 x 28 | -0.094 | -0.085 | 0.26 | 0.23 |
| mux fb p data stack | 3 x 28 | +0.014 | +0.008 | 0.04 | 0.02 |
| mux ref n data stack | 3 x 28 | +0.088 | +0.081 | 0.24 | 0.22 |
| mux ref p data stack | 3 x 28 | -0.006 | -0.018 | 0.02 | 0.05 |
| mux fb n select | 1 x 24 | -0.005 | -0.010 | 0.03 | 0.05 |
| mux ref n select | 1 x 24 | +0.003 | +0.001 | 0.02 | 0.01 |
| bbpd data input | 1 x 12 | +0.034 | +0.041 | 0.24 | 0.30 |
| bbpd clock input | 1 x 12 | -0.036 | -0.048 | 0.26 | 0.35 |
| bbpd mirror pair | 2 x 12 | +0.001 | -0.003 | 0.00 | 0.02 |
| stage 3 inverter n | 1 x 24 | +0.002 | -0.003 | 0.01 | 0.02 |
| stage 3 inverter p | 1 x 30 | +0.003 | +0.013 | 0.01 | 0.06 |
| stage 3 starving n | 1 x 30 | +0.003 | -0.002 | 0.01 | 0.01 |
| replica inverter n | 1 x 24 | +0.000 | +0.001 | 0.00 | 0.00 |
| replica inverter p | 1 x 30 | -0.002 | -0.003 | 0.01 | 0.01 |
| replica starving n | 1 x 30 | +0.000 | -0.003 | 0.00 | 0.01 |

With the pdbuf input at 12n and 6p and its output at 16 and 16 (attempt 1 below), the same runs gave +0.081 and +0.080 ps/mV for the fb input n (0.58 ps sigma at both ends), -0.012 and -0.010 for its p (0.12 and 0.10 ps), +0.011 and +0.014 for the output pair, -0.097 and -0.085 for the mux fb n stack, and the bbpd pair stayed at 0.035 to 0.043 ps/mV. With the bbpd pair, tail and mirror at 24 fins (attempt 2), the bbpd inputs gave 0.035 and 0.031 ps/mV at the slow end (0.18 and 0.16 ps sigma) and 0.043 at the fast end (0.22 ps each).

The pin-edge groups scale with the inverse of the pin slope. Times the slope of the pin they sit on, the sensitivities give the part of a device's threshold offset that reaches the pin.

| group | pin-referred part, sensitivity times slope |
|---|---|
| pdbuf input n | 0.9 to 1.2 (above 1 at the fast end, where its drive also moves the buffer delay) |
| pdbuf input p | 0.12 to 0.15 |
| mux n data stack, all three devices | 1.1 to 1.4, so about 0.4 for each device |
| mux p data stack, all three devices | 0.1 to 0.3 |
| mux select | 0.02 to 0.15 |
| stage 3 and replica devices | below 0.2 |

The bbpd pair compares the pdbuf outputs, and its sensitivity did not follow the pdbuf output drive (0.034 ps/mV at 8 and at 16 output fins), so it stays near 0.04 ps/mV whatever the pin slope.

For the ring designer: a mux n data stack of three devices of N fins adds about 1.2 × 25 mV / sqrt(3 N) / slope to the sigma, and both stacks count. At N = 16 and 25 mV/ps that is 0.17 ps a stack, 0.25 ps for both, against a budget of 0.5 ps for all groups. At N = 28 it is 0.13 ps a stack.

## Budget at the target slope

At 25 mV/ps on both pins, with the sizes of attempt 2 and mux stacks of 3 x 16 fins, the groups add up to about

| group | sigma, ps |
|---|---|
| both pdbuf input n (12 fins) | 0.41 |
| both pdbuf input p (6 fins) | 0.08 |
| both mux n data stacks (3 x 16) | 0.25 |
| both bbpd inputs (24 fins) | 0.28 |
| the rest | 0.10 |
| root sum of squares | 0.57 |

The 0.5 ps needs either pdbuf inputs beyond 12n and 6p, which load the pins, or a steeper pin. Each pdbuf input is held at 12n and 6p, as the ring designer's pin drive was sized for that load.

## Attempts

Each attempt is one change of sizes, run through the bench's sample flips at two fixed ends (tt, schematic, scratch runs `attempt.py`, 8 seeds at each end, cells of main at f38128a). The slow end is band 4 code 60 and the fast end band 0 code 112, since that front end had no working 3.0 GHz end (its n2 lost its swing at band 7).

| attempt | pdbuf input n, p | pdbuf output n, p | bbpd pair, tail, mirror | slow end sigma | fast end sigma | slow, fast nominal offset |
|---|---|---|---|---|---|---|
| before | 2, 2 | 8, 8 | 12 | 1.72 ps | 1.90 ps | -2.07, +2.43 ps |
| 1 | 12, 6 | 16, 16 | 12 | 1.07 ps | 1.26 ps | -1.74, +2.87 ps |
| 2 | 12, 6 | 16, 16 | 24 | 0.86 ps | 0.95 ps | -1.57, +3.07 ps |

The wider pdbuf input slowed that ring by 3.5 % at band 4 and its fb slope from 11.7 to 10.8 mV/ps.

On the front end of 888e94b (mux data stacks of 3 x 16 fins, three stage 3 copies and a replica of three), the sign-off bench gave the figures below (schematic, `signoff sim ... mismatch --corner X`). Attempt 3 widened the bbpd pair, tail and mirror to 48 fins and the pdbuf output to 24 and 24, to cut the bbpd share, which does not fall with a steeper pin.

| attempt | corner | sample end | pin slope, fb at the sample end | offset sigma | offset_mean_ps | static_phase_error_ps |
|---|---|---|---|---|---|---|
| 2 | tt | 5.0 GHz | 26.4 mV/ps | 0.64 ps | -1.44 | 3.35 |
| 2 | ss | 3.0 GHz | 11.1 mV/ps | 0.98 ps | -3.78 | 6.72 |
| 2 | ff | 3.0 GHz | 27.5 mV/ps | 0.44 ps | -1.84 | 3.17 |
| 3 | tt | 3.0 GHz | 18.0 mV/ps | 0.58 ps | -1.78 | 3.53 |

The tt run of attempt 2 sampled the 5.0 GHz end by the earlier rule of the pilot spread alone. Over the same three pilot seeds, attempt 3 spread 0.95 ps (5.0 GHz) and 0.93 ps (3.0 GHz) about the nominal offset against 1.08 and 1.04 ps for attempt 2, and it adds no load to the pins, so attempt 3 is delivered. Its ss and ff figures were not run before the stop, and the ss and ff rows above are those of attempt 2. The best figure is 3.17 ps at ff (attempt 2), and 3.35 ps at tt (attempt 2, at the 5.0 GHz end).

The random part meets its 0.5 ps only at ff. The row of 2 ps is missed at every corner, mostly through the systematic offset of the mux branches and pin edges (detector-systematic-offset.md), which the detector's sizes do not reach.

## Earlier attempts

On an earlier ring with band loads on the pins (tt, schematic, 20 samples at band 7 at 1.5 GHz), pdbuf inputs of 2 and 2, 16 and 4, and 40 and 8 fins gave 22.9, 10.7 and 8.2 ps of static phase error, with 9.4, 3.9 and 2.9 ps sigma.
