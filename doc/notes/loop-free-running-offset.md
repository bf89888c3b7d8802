# Lock point against the free-running ring

The first closed-loop run at tt was preset at code 91.37, where the free ring runs at 5.0 GHz, and it settled toward code 94.3. Two effects make the closed loop slower than the free ring at the same code. The cycle after each injection is about 6 ps longer than the others, since the mux's select switches while n1 completes its edges. The other 19 periods are about 0.35 % longer, which comes from the dithered DAC code. Together they move the lock point by about 2.3 codes, against the 0.2 code the bench needs to settle within its run.

The bench now takes the free-running estimate only as a start. Two short closed-loop runs with the integrator frozen, at the estimate and 2.5 codes above it, give the injected-edge error at each code, and the lock code is where the line through them crosses zero.

With both trial codes 3 codes apart on the fast side (97 and 100 at tt), the line through them put the lock point at 95.73, while the loop settled near 95.3, and the last 16 decisions of that run were all early. The error against code flattens as the ring approaches the reference (4.2 ps a code between 96.6 and 97 against 5.7 ps between 97 and 100). The second trial now lies half a code above the lock point that the first trial predicts with the free-running slope, so the line is drawn close to where it crosses zero. The run that followed locked with the preset 0.05 code from the final code.

## The ring in the whole loop

On the circuits with both band banks on n2 and no reference gate, the first calibration run at tt (code 77, 5 codes above the tuning bench's lock estimate of 72.1) was timed by the select throughout. The ring ran at 200.8 ps a period between injections against 198.1 ps on the tuning bench at the same code, 1.4 % or 7 codes slower, with the filter nodes at the same voltages. Every reference edge came before sel opened, miss was high on every cycle, and the mean error of the last four cycles (-9.65 ps) was the drift of a ring that injected itself. The bench took it for a fast ring.

The bench now runs the ring free in the whole loop deck first (the bench wrapper holds inj_en low, 4 cycles after the release, about a CPU minute) at the nearest code to the tuning estimate, and moves the estimate by that frequency. At tt the ring ran at 4.9307 GHz at code 72 in the loop, which moved the estimate to 79.16. A calibration run now fails unless its last cycles were timed by the reference (every select margin positive, no miss), so a run like the first one stops the bench instead of feeding it a false error. The cause of the 1.4 % is not found; the tuning bench drives sel and selb from ideal sources and holds the divider in reset, and the loop does neither.
