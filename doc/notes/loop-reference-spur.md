# Reference spur of the locked loop

The loop bench's locked tt run (schematic, commit 6be1f07, whose circuits equal those before the changes below) printed a reference spur of -28.01 dBc against the -30 dBc limit. Its waveforms were read again over the same 16 reference cycles, and the spur comes from edge timing alone. A square wave rebuilt from the measured crossings of clk_out gives -28.07 dBc on its worse sideband against -28.06 from the waveform itself, the measured shape less that square wave lies 80 dB below the carrier, and the duty changes from cycle to cycle give only -52 dBc. The supply is an ideal source in the bench, and the ripple on vn and vp at the reference frequency is 15 µV.

## Where the period error sits

Numbered from the clk_out cycle that the injected edge starts, cycles 1 to 18 each last 200.37 ps, 0.37 ps longer than a fifth of a nanosecond. Cycle 19, which ends at the injected edge, is 4.0 ps short of the mean and cycle 0 is 3.1 ps short, with a high phase 3.5 ps short. The ring therefore runs 7.4 ps slow per reference period and each injection pulls it back by that much at once. The swing of clk_out is the same in every cycle to within 2 mV (-7.7 to -5.3 mV and 705.2 to 707.9 mV).

At n1 the correction has three parts.

- The injected n1 edge comes 4.7 ps before the ring's own would have come. The reference branch of the mux pulls n1 down 24.1 ps after ref_g crosses mid-supply, and the fb branch 30.5 ps after fb does, because ref_g rises at about 41 mV/ps and fb at about 16 mV/ps into the same three-high stacks. The detector holds fb 1.6 ps ahead of ref_g, which takes back part of the 6.4 ps.
- The n1 low phase that follows the injection is 3.4 ps short. Of this 2.9 ps comes from fb's fall to n1's rise, and its cause is the fb branch's pull-up stack. In a ring cycle the node between that branch's select and its fb devices follows n1 down through the open select, and sits at 154 mV 10 ps before fb falls. In the injected cycle n1 fell through the other branch while that select was off, so the node still holds 612 mV when the window closes, and its charge starts n1's rise (open-loop probe run, present circuits, tt, reference period 3996.5 ps).
- The n1 low phase in which the select opens is 1.1 ps long, for a reason not looked into.

## Proposed fix

Two changes are proposed, and neither is in the design yet, since no sign-off bench has run on them.

A band bank on ref_g, driven by the same band bits as the ones on n2 and fb, would give ref_g the load of fb. In the open-loop runs below the reference branch then pulls n1 down 28.9 ps after ref_g, within 1.6 ps of the fb branch, and ref_g rises at 16.6 mV/ps against fb's 15.7. The same change moves the detector's flip from fb 2.2 ps ahead of ref_g to fb about 0.5 ps behind it, since both detector buffers now see one edge shape. ref_g comes 10.9 ps later after the reference at band 2.

The reference branch's three pull-down devices would then go from 16 to 14 fins. This delays the injected n1 fall by about 2.5 ps, which puts back the 2.9 ps that the following rise gains after the window. The pull-up of that branch only acts outside the window and keeps its 16 fins.

These figures come from open-loop runs of the whole top level at a fixed bias (vn 0.3806 V and vp 0.2797 V, the mean of the locked window), band 2, N = 20 and tt, with a 2 ps maximum step where the loop bench uses 4 ps. Each reference period was set so that the pin skew settles near the detector's flip, as the loop holds it. The spur is the bench's measurement over the last four or more settled reference periods, and the flip comes from the detector's own decisions in the same runs and in a run that stepped the period.

| circuits | reference period | pin skew, fb less ref_g | detector flip | correction per period | spur |
|---|---|---|---|---|---|
| before | 3996.5 ps | -2.61 ps | -2.2 ps | -6.20 ps | -29.85 dBc |
| band bank on ref_g | 3998.3 ps | +0.73 ps | about +0.5 ps | -4.30 ps | -33.16 dBc |
| and a 13-fin pull-down | 4004.4 ps | +0.97 ps | below +0.6 ps | +1.82 ps | -40.55 dBc |
| and a 14-fin pull-down | 4003.4 ps | -0.03 ps | +0.1 to +0.6 ps | +0.77 ps | -46.88 dBc |

The correction changes by about 1.3 ps per picosecond of pin skew, and a correction of 3.3 ps gives about -35 dBc, so with 14 fins the spur stays under -35 dBc for a flip anywhere from about -2 to +3 ps. The open-loop form at 2 ps reads the present circuits 1.8 dB better than the loop bench at 4 ps (-29.85 against -28.01). The loop bench has not been run on either change.

## What else moves

The bank adds an estimated 2 µW of switching at 250 MHz (about 16 fF at band 2), not simulated. It slows ref_g to the pin slope of fb, 16 mV/ps here and about 7 mV/ps at the heavy bands, so the random offset of the devices on the reference pin grows in time, while the systematic offset shrinks. The mismatch, divider and tuning benches have not been run on either change, at 5.0 GHz or at the 3.0 GHz end, and no corner other than tt has been tried. The charged stack and the weaker pull-down need not scale alike with band and corner.

## First trial on the sign-off benches

Both changes were tried together on the present head (the band bank instantiated beside refbuf in the top level and in the tuning, divider and mismatch decks, and 14-fin reference pull-downs in the mux), schematic, tt, 2026-12-23, on a machine running about 17 simulations on 8 cores.

The mismatch bench (`signoff sim signoff/liemdll.toml mismatch --corner tt`) found the detector's flip at a pin skew of +0.49 ps at both band ends, against -2.07 ps at the 5.0 GHz end and -4.50 ps at the 3.0 GHz end before (sign-off run of the present head), so the two pins are now balanced. The offset it reports, the ring's own n1 edge less the injected n1 edge at that flip, moved the other way, from -3.45 to -7.25 ps at the 5.0 GHz end and from -0.03 to -11.70 ps at the 3.0 GHz end, where ref_g now rises at 7.4 mV/ps against 41.7 before. The samples at the 3.0 GHz end gave a static phase error of 16.38 ps (mean -12.15 ps, sigma 1.41 ps) against 6.17 ps without the changes. Its DAC part did not finish within the bench's 60 minutes on the loaded machine.

The loop bench at tt calibrated to code 92.290 and its settling run locked (worst error 0.87 ps), but `signoff sim` stopped it at its 90-minute limit in the 39th of its 47 transistor cycles, so it gave no spur. Runs at ss and ff were stopped in their calibration to free the machine for the sign-off run.

The mismatch bench and the open-loop runs above disagree on the sign of the change. The open-loop runs compare the injected edge with the ring's own edge in a ring whose select opens every reference period, while the mismatch bench takes the own edge from a run whose select never opens, and the select's opening delays the ring's own fb edge by 3 to 13 ps (doc/notes/detector-bench-present-ring.md). Until the two are reconciled the changes stay out of the design, and the spur and the duty in lock at ss stand in signoff/pending.

## Second attempt on the loop bench

Both changes were run on the loop bench at tt and ss (`signoff sim signoff/liemdll.toml loop --corner C`, schematic, 2026-12-23), with the band bank also beside refbuf in the tuning, divider, mismatch and noise decks. At tt the loop locked with a worst error of -0.99 ps and a spur of -44.08 dBc, duty in lock 50.28 to 51.31 % and 1.654 mW (62.6 CPU minutes). At ss it locked with +0.57 ps, a spur of -22.94 dBc and duty 45.61 to 54.89 % (81.2 CPU minutes, in a rerun whose start-up file printed 12 digits, since the first run stopped in calibration on repeated time points in the waveform file). ff gave no figure. The tuning and divider benches at tt met every row on the changes. Because the spur at ss got worse and ff was not run, the changes are not in the design.

## The injected cycle at ss

At ss the injected cycle is long for a reason the mux does not set. The retime closes the window when selb precharges on the falling n1 and sel falls after it. At ss sel falls 81.1 ps after the injected n1 fall, and the fb fall that follows the injection comes at 62.9 ps. Until sel falls, the reference branch holds n1 low, since ref_g is still high, and the fb branch's pull-up is cut. n1 then rises 54.3 ps after fb falls against 44.9 ps in a ring cycle, so the n1 low phase, which sets clk_out's high phase, is 9.4 ps long. At tt sel falls 58.6 ps after the injected edge and fb 69.1 ps after it, and the window is shut in time.

| run | sel fall after the injected n1 fall | fb fall after it | fb fall to n1 rise, injected and ring cycle | injected clk_out cycle, duty |
|---|---|---|---|---|
| ss, before the changes, calibration at code 112 (an earlier loop bench run) | 79.6 ps | 61.2 ps | 54.6, 44.9 ps | 211.89 ps, 55.01 % |
| ss, both changes, calibration at code 112 | 81.1 ps | 62.9 ps | 54.3, 44.9 ps | 211.51 ps, 54.92 % |
| tt, both changes, in lock | 58.6 ps | 69.1 ps | 34.6, 38.5 ps | 196.9 to 204.6 ps, 50.3 % |

At ss the hold lengthens the injected cycle, and the loop answers by running the ring fast and injecting late, so the spur there follows the hold and not the mux's edge. Making the injected edge earlier would cancel the hold at ss and bring back the error that the changes removed at tt, so no sizing of the mux serves both corners. The fix belongs to the retime, whose window must close before the fb fall that follows the injection at ss, by more than 18 ps sooner there, and the retime is not changed here.

## Attempts

| attempt | change | spur at tt, ss, ff | duty in lock at ss | where |
|---|---|---|---|---|
| before | none | -28.15, -27.19 to -27.71, -30.76 dBc | 55.03 to 55.04 % | sign-off run and loop bench on the present logic |
| 1 | band bank on ref_g and 14-fin reference pull-downs, open-loop runs | -46.88 dBc at tt (open-loop form) | not run | open-loop runs above |
| 2 | the same on the loop bench | -44.08, -22.94 dBc, ff stopped before its figures | 54.89 % | second attempt above |

A third attempt was not made. With the changes both rows are met at tt, and at ss the duty is met and the spur is set by the retime's late closing of the window, which no sizing of the mux can cancel at ss without undoing the tt result. The next attempt is a retime whose window closes before the fb fall that follows the injection at ss, at least 18 ps sooner there, checked on the divider bench's select timing and then the loop bench at ss. Since the spur row stays unmet at ss after this second attempt on the loop bench, it counts as two of the three attempts before the row can be marked out of reach, which only the specification's owner may do.

## The mismatch bench's window

The same work found that the mismatch bench opens its select window from two sources with sel 10 ps before selb, the reverse of the retime, so that for those 10 ps n1 has no pull-up and fb comes about 6.5 ps late in the window run. A version of the bench that opens the window through the retime cell itself, selb first, and takes the offset as the phase step that the injection leaves on the ring two cycles later, read +5.69 ps at the 5.0 GHz end at tt on the present circuits against the 7.4 ps a period by which the locked tt loop is pulled back, and -1.43 ps on the changed circuits against 1.5 ps in that loop. On the changed circuits it gave a static phase error of 11.755 ps at tt (mean -6.905 ps, sigma 1.617 ps, taken at the 3.0 GHz end) in 40.4 CPU minutes. It was not run at ss or ff, and it is not in the project yet (signoff/pending, plan:mismatch-window-order).
