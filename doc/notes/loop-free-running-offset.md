# Lock point against the free-running ring

The first closed-loop run at tt was preset at code 91.37, where the free ring runs at 5.0 GHz, and it settled toward code 94.3. Two effects make the closed loop slower than the free ring at the same code. The cycle after each injection is about 6 ps longer than the others, since the mux's select switches while n1 completes its edges. The other 19 periods are about 0.35 % longer, which comes from the dithered DAC code. Together they move the lock point by about 2.3 codes, against the 0.2 code the bench needs to settle within its run.

The bench now takes the free-running estimate only as a start. Two short closed-loop runs with the integrator frozen, at the estimate and 2.5 codes above it, give the injected-edge error at each code, and the lock code is where the line through them crosses zero.
