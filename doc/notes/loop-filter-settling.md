# Filter nodes of a running ring

The free-running runs give vn and vp from the operating point, and the first loop runs used those values as the filter preset. In the closed loop at tt the ring's natural period then fell from 200.43 to 199.87 ps over the first 50 ns at a fixed code, about 1.4 codes, with the time constant of the DAC filter. The running ring and the dithered DAC move the filter nodes away from their static values. A preset from the static values left the loop about 0.7 code from its lock point after the calibration runs, which the tracking gain of 2^-6 cannot remove within the run, and the last 16 decisions were all early.

The calibration runs now last 18 reference cycles, so the filter settles before the error is read, and the lock run takes its filter preset from the average vn and vp of their last four cycles.

## Trials that had not settled

On the ring with stage 2 doubled and wide band switches (`signoff sim signoff/liemdll.toml loop --corner tt`, schematic, second trial placed half a code fast of the first trial's prediction), the 18-cycle trials read -25.77 ps at code 94 and -9.00 ps at code 91.54, and both were still moving towards zero by 0.6 to 1 ps a cycle over their last five cycles (-10.02, -9.77, -9.47, -8.15, -7.58 ps at 91.54). The line through them gave 90.22. The lock run from 92.22 then settled at code 91.32 with every error of its last 16 cycles between -0.69 and -2.85 ps, as an earlier run from a different preset had (91.30). At the same code the lock run thus sat about 6 ps later than the trial's reading, and the calibrated code came 1.1 codes low, so the run failed the code check alone.

vn and vp moved only 0.5 mV over the last 30 ns of the trial, so the slow state is not the filter alone. The band plates that sit behind open switches are one candidate, since they float on leakage and their charge pumps through the switch junctions, but no node of theirs was saved. The ss trials showed the same drift (-7.73 to -5.39 ps over the last five cycles at 111.89).

The loop also settles where the detector flips, not at zero error. Over the last 16 cycles of the tt lock run the decisions read early below about -2 ps and late above about -1.5 ps, which is the detector's systematic offset (doc/notes/detector-systematic-offset.md), about a quarter of a code at 6.8 ps a code.

The trials now last 36 reference cycles, still read over their last four.

With 36-cycle trials (`signoff sim signoff/liemdll.toml loop --corner tt`, schematic, present ring) the first trial read -20.07 to -19.79 ps over its last five cycles at code 94, settled to within 0.1 ps a cycle, against -25.77 ps after 18 cycles. The second trial at 92.21 read -7.44 ps and was still moving by about 0.4 ps a cycle. The line through them gave 91.144, and the lock run settled at 91.301, 0.157 code away, so the tt run locked.
