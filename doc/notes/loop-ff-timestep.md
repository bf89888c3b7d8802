# Time step collapse at ff

The loop bench at ff stopped in its first calibration run (integrator frozen at code 38, band 7) with "Timestep too small; time = 1.67696e-08, timestep = 5e-24: cause unrecorded". An earlier run on the previous circuits had stopped the same way at 28.6 ns.

The calibration deck was run alone with every node saved up to the stop. No input of the logic's bridges crossed its threshold near the stop. The nodes that moved fastest at the last accepted point were those of the detector's mirror sense amplifier, which is clocked by fb through its buffer: its tail fell from 0.55 V to 0.35 V and its internal node from 0.75 V to 0.58 V within the last step, while its clock-side node had been kicked to 0.81 V, 75 mV above the supply. Stops in other variants of the deck (below) fell 63 to 66 ps after a reference edge, where the main sense amplifier fires, with its internal node falling 0.41 V in one 4 ps step. The step was held at the 4 ps maximum through these regenerating edges, and the Newton iteration that followed failed at every step down to 5e-24 s. ngspice names no node because the failure is inside the OSDI device model. Variants that leave the accepted steps unchanged (more iterations, more gmin, a tighter truncation factor) stopped at the same time point to nine digits.

| variant of the ff calibration deck, run alone | result |
|---|---|
| as in the bench (Gear, reltol 1e-3, 4 ps maximum step) | stop at 16.7696 ns, mirror amplifier firing |
| itl4 = 100, or gmin = 1e-10, or trtol = 1 | stop at 16.7696 ns |
| trapezoidal | stop at 0.566 ns |
| abstol = 1e-10 | stop at 4.564 ns, main amplifier firing |
| cshunt = 1e-18 (1 aF on every node) | stop at 8.563 ns, on the falling rst |
| cshunt = 1e-17 | runs to 72.7 ns; the free-running deck with it stopped at 20.565 ns |
| 1 ps maximum step | stop at 10.5 ns, on a reference source corner |
| 2 ps maximum step | runs past 18 ns, 1.6 times the CPU time |
| reltol = 5e-4 | runs past 18 ns, 1.5 times the CPU time |
| reltol = 1e-4 | runs past 18 ns, twice the CPU time; the fb edges move by 35 ps over the first 16 ns |

No single option removed the stop everywhere at the cost of a corner, and cshunt adds capacitance to the circuit. The loop bench therefore runs each transient at reltol 1e-3 and, only if it stops on its time step, runs the same deck again at 5e-4 and then 2e-4, logging the tolerance it used. A tighter tolerance changes no element of the circuit, only how closely the solver follows it. The 35 ps drift at 1e-4 shows that the default tolerance is itself coarse for a free-running ring (0.1 % over 80 cycles), but in the loop every injection resets the phase, and the calibration and lock runs share their tolerance unless one of them is repeated.
