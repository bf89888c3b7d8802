# Simulating the divider benches

Three problems of ngspice with these circuits came up while the benches were written, and the benches work around each.

The time step collapsed to 1.25e-24 s at a breakpoint of a PULSE clock, several nanoseconds into a run, and ngspice stopped with "timestep too small" on the supply's branch. A print step below the maximum step did not cure it. Both benches therefore clock the dividers from a sine, which has no breakpoints, squared by a clkbuf driver and fed through a source resistance.

The operating point did not converge in some decks that hold many dynamic nodes, for example the divider with the retime block on its tc output, or the prescaler at ff, and at 0.6 V a singular matrix was reported on the way. The prescaler bench and the divider sweep therefore start from an all-zero operating point and ramp the supply in 100 ps with the dividers held in reset. In the ring decks of the divider bench only the divider and the retime block get such a ramped supply, since the DAC filter must start from its operating point, and rshunt = 1e12 (under 1 pA per node against nanoamperes of leakage) helps the rest. The free-running ring decks of sim/ring.py also failed at the operating point once the retime block loaded n1, because of their .ic on n1; the divider bench starts its ring instead by raising selb after the operating point.

Two more operating points failed at ff on the ring after the band banks moved to n2. The free-running ring deck did not converge at band 7 code 0 (trouble with node selb), where it converged at code 8, so the bench's code searches and its bottom counting run stop at code 4, the lowest code that the loop uses outside the modulator's dither. The select deck, which now carries the detector behind both detector buffers, did not converge with the detector on the steady supply (trouble with node ref) and converged with the detector on the ramped supply of the divider and retime, which is where it now sits; it only loads the buffers.

The simulator costs about 15 us for each device and time step with the 1 ps maximum step. The divider bench, with its nine values of N at 1.1 times the ring's top, the ring's top and bottom and two select-path runs of two reference periods, took 578 s of simulator CPU at tt, 659 s at ss and 497 s at ff; a slower ring at its bottom band lengthens it, since its runs are fixed in cycles.
