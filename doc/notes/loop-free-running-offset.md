# Lock point against the free-running ring

The first closed-loop run at tt was preset at code 91.37, where the free ring runs at 5.0 GHz, and it settled toward code 94.3. Two effects make the closed loop slower than the free ring at the same code. The cycle after each injection is about 6 ps longer than the others, since the mux's select switches while n1 completes its edges. The other 19 periods are about 0.35 % longer, which comes from the dithered DAC code. Together they move the lock point by about 2.3 codes, against the 0.2 code the bench needs to settle within its run.

The bench now takes the free-running estimate only as a start. Two short closed-loop runs with the integrator frozen, at the estimate and 2.5 codes above it, give the injected-edge error at each code, and the lock code is where the line through them crosses zero.

With both trial codes 3 codes apart on the fast side (97 and 100 at tt), the line through them put the lock point at 95.73, while the loop settled near 95.3, and the last 16 decisions of that run were all early. The error against code flattens as the ring approaches the reference (4.2 ps a code between 96.6 and 97 against 5.7 ps between 97 and 100). The second trial now lies half a code above the lock point that the first trial predicts with the free-running slope, so the line is drawn close to where it crosses zero. The run that followed locked with the preset 0.05 code from the final code.
