# Trapezoidal integration in the closed loop

With the trapezoidal method the closed-loop transient at tt stopped at 18.5 ns, a falling edge of the reference, with a time step of 2.5e-24 s and "trouble with node vdd#branch". Moving the adc_bridge thresholds apart did not change the failure. The same deck with Gear integration ran past that edge and on to the end, so the loop deck uses method=gear. Gear's damping does not move the edge times that the bench measures by a visible amount, and the ring's free-running frequency comes from separate trapezoidal runs.

At ff the first calibration run still stopped, with Gear integration, on a time step of 5e-24 s. Its cause and the bench's answer, a rerun of the stopped deck at a tighter tolerance, are in loop-ff-timestep.md.
