# Time step collapse at ff

The loop bench at ff stopped in its first calibration run (integrator frozen at code 38, band 7) with "Timestep too small; time = 1.67696e-08, timestep = 5e-24: cause unrecorded", 270 ps after a reference edge. An earlier run of the same bench on the previous circuits had stopped the same way at 28.6 ns.

The calibration deck was run alone with every node saved up to the stop. No input of the logic's bridges moved near the stop, so the bridges do not cause it. The nodes that moved fastest at the last accepted point were those of the detector's mirror sense amplifier, which is clocked by fb through its buffer. fb was rising, the mirror's tail fell from 0.55 V to 0.35 V in the last 2.3 ps step, and its clock-side input node had been kicked to 0.81 V, 75 mV above the supply. A second run stopped at the same time to the printed six digits with another step history, so the stop is tied to the state of the circuit and not to a breakpoint. ngspice records no node for it, because the Newton iteration fails inside the device model and the OSDI model names none.

| variant of the deck (ff, first calibration run alone) | result |
|---|---|
| as in the bench (Gear, rshunt 10 GΩ) | stop at 16.7696 ns |
| itl4 = 100 | stop at 16.7696 ns |
| gmin = 1e-10 | stop at 16.7696 ns |
| trapezoidal | stop at 0.566 ns |
| cshunt = 1e-18 (1 aF on every node) | stop at 8.563 ns, on the falling rst that releases the ring |
| reltol = 1e-4 | runs on; twice the CPU time, and the fb edges move by 35 ps over the first 16 ns |
| cshunt = 1e-17 (10 aF on every node) | runs to the end of the deck (72.7 ns) in 5.1 CPU minutes |

The cause is a stiff step where a regenerating latch (and, with 1 aF shunts, the many gates that rst drives at once) switches through nodes that carry no capacitance of their own, the internal drain and source nodes of the BSIM-CMG devices. A small capacitance on every node lets the step control see those nodes. The loop deck now sets cshunt = 1e-17 at every corner. 10 aF is under a tenth of the smallest wire load (150 aF at tt, 128 aF at ff), and it moved the fb edges by 3.7 ps over 8 ns of free running at ff, a frequency shift of 0.05 % or 0.13 code, the same in the calibration runs and the lock run that are compared. reltol = 1e-4 also runs, but it would double the CPU time of a corner that is already near 30 minutes.
