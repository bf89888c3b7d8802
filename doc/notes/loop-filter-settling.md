# Filter nodes of a running ring

The free-running runs give vn and vp from the operating point, and the first loop runs used those values as the filter preset. In the closed loop at tt the ring's natural period then fell from 200.43 to 199.87 ps over the first 50 ns at a fixed code, about 1.4 codes, with the time constant of the DAC filter. The running ring and the dithered DAC move the filter nodes away from their static values. A preset from the static values left the loop about 0.7 code from its lock point after the calibration runs, which the tracking gain of 2^-6 cannot remove within the run, and the last 16 decisions were all early.

The calibration runs now last 18 reference cycles, so the filter settles before the error is read, and the lock run takes its filter preset from the average vn and vp of their last four cycles.
