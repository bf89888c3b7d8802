# Detector offset bench on the present ring

The mismatch bench stopped at all three corners on the previous ring (one band bank on n2 and one on fb, a single stage 2, 6-fin band switches). It now completes at tt, ss and ff on the present ring (stage 2 doubled, band switches six times wider). Each stop was rerun to find its cause, the tt and ss stops on the previous ring at commit e79f6ee, whose bench equals the one the present ring first ran.

## tt: a pin edge that never reached 80 % of the supply

On the previous ring the 3.0 GHz end at tt was band 7 code 35, where the free ring's fb swung only from 0.079 to 0.583 V, just past 80 % of the supply (0.56 V). In the first window run at that end the injected n1 edge turned fb round at 0.489 V. The bench takes the 20 to 80 % slope of both pins in every run, so it found no 0.56 V crossing of fb after fb passed 20 % at 877.2 ps, and stopped. The edge was fb and the cause was the ring, whose fb lost most of its swing at the heavy bands. On the present ring the tt 3.0 GHz end is band 6 code 109, with fb from 0.001 to 0.688 V, and every run reached 80 %. The bench was not changed for this stop.

## ss: fb swinging only 0.10 to 0.53 V

On the previous ring at ss, band 6 ran at 3.0004 GHz at the trial code 112, so the band search for the 3.0 GHz end went on to band 7, whose fb swung from 0.096 to 0.530 V. The bench's swing check stopped it, as it should, since a ring without a full swing is not an operating point. On the present ring at ss, band 4 already runs below 3.0 GHz at code 112 (2.90 GHz), and the 3.0 GHz end is band 3 code 47, with fb from -0.002 to 0.656 V on a 0.665 V supply. The band and code still come from the ring at the corner, and the check is unchanged.

The present ring then stopped at ss in a new place. At the 3.0 GHz end the decision was still late at a source skew of -16.0 ps, the edge of the window after both widenings. The search was centred where the closed run put the pins, but opening the window moves the ring's own fb edge. The select hands n1 from the fb branch to the reference branch about 22 ps after n1 crosses mid-supply, while n1, which now drives two stage-2 copies, is still rising, and the slower rise delays n2 and fb. In a scratch run at that end (ss, band 3 code 47, source skew 0) n1 reached 90 % of the supply 68 ps after its mid crossing in the closed run and 98 ps after it in the window run, n2 fell 12.7 ps later and fb rose 13.2 ps later. At the tt 5.0 GHz end (band 2 code 82) fb rose 6.7 ps later.

The flip search is now centred by one window run at the requested pin skew, at the skew that would put the pins of that run at zero pin skew (or at the nominal flip's pin skew for a sample). The step counts, the two widenings and the limit are unchanged, and no search at any corner needed a widening after the change.

The delay that the window adds to the ring's own edge at the flip enters the offset, which is taken against the n1 edge of a cycle without a window. From the nominal flips of the runs below, the window delays fb by the amounts in the table (pin skew less source skew at the flip), and the rest of the offset partly cancels it. That rest is the pin skew at the flip (fb 1.2 to 4.5 ps ahead of ref_g) and the difference of the two branch delays from their pin edges to n1, 4 to 6 ps at the 5.0 GHz end and 11 to 13 ps at the 3.0 GHz end at every corner, with the fb branch the slower (offset less pin skew plus window delay).

| corner | 5.0 GHz end, window delay of fb | 3.0 GHz end, window delay of fb |
|---|---|---|
| tt | 6.7 ps | 8.6 ps |
| ss | 11.9 ps | 13.2 ps |
| ff | 3.1 ps | 5.1 ps |

## ff: the bias operating point

In the sign-off run of the landed design the operating point of the bench's bias deck (the bias cell and the segmented DAC at the operating code) failed at ff (loop-signoff-stops.md). The DAC bench met the same failure at ff, where idle decoder and switch nodes float (dac-segmented.md). The bias deck now carries the DAC bench's `.options rshunt=1e9`, about 0.3 nA a node. The ff run converged at every code it tried. The deck was not rerun at ff without the shunt on the present ring.

## Figures

Each row is from `signoff sim signoff/liemdll.toml mismatch --corner X` on commit 5879868 (schematic, present ring). The 20 samples ran at the end where the nominal offset's size plus three pilot spreads was larger.

| corner | 5.0 GHz end | 3.0 GHz end | nominal offset, 5.0 and 3.0 GHz ends | sample end | offset_mean_ps | offset_sigma_ps | static_phase_error_ps | nominal_offset_ps | pin_slope_mv_per_ps | clock_to_early_ps | dac_step_sigma_lsb | dac_worst_step_lsb |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | band 2 code 82 | band 6 code 109 | -3.45, -0.03 ps | 5.0 GHz | -3.8451 | 0.7750 | 6.1702 | -3.452 | 7.22 | 29.94 | 0.1534 | 0.4872 |
| ss | band 0 code 92 | band 3 code 47 | -8.96, -5.88 ps | 5.0 GHz | -9.5771 | 1.1335 | 12.977 | -8.9561 | 7.32 | 41.69 | 0.1432 | 0.5615 |
| ff | band 4 code 94 | band 7 code 74 | +0.36, +3.51 ps | 3.0 GHz | +3.2659 | 0.9569 | 6.1367 | +3.5082 | 7.44 | 22.25 | 0.1653 | 0.4250 |

At tt both presets flipped within the same 0.000244 ps interval, and early moved within 60.33 ps of the clock at the closest skews. The first runs on this ring, before the search was centred by a window run, gave 6.2099 ps at tt (commit 1c21778) and 6.1529 ps at ff (commit b41e02a), with widened windows at the nominal flips, and stopped at ss as above.

The static phase error misses the 2 ps limit at every corner, by a wider margin than on the ring with both banks on n2 (6.89 ps at tt). The slowest pin is fb at the 3.0 GHz end, 7.2 to 7.4 mV/ps against ref_g at 26 to 47 mV/ps there, since fb carries a band bank and ref_g does not. The random part, 0.78 to 1.13 ps sigma, is above its 0.5 ps budget at every corner.
