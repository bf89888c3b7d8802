# CTAT part of the bias

The first bias put the CTAT resistor across the gate of the beta multiplier's unit diode, so that the core current would carry a share of Vgs/R. The output current then rose faster with temperature, not slower (3900 to 6900 ppm/K as the resistor was made smaller), because the resistor takes current from the unit diode and raises the PTAT voltage that the loop sets on R1. A smaller resistor also left the loop without a solution of its own, held up only by the start-up.

The fix is a separate Vgs/R loop, whose sense device runs at a low current density for a steep Vgs against temperature, and the two currents are mixed by pmos copies at the output (4 fins PTAT, 5 fins CTAT). The share came from free-running rings with all-PTAT and all-CTAT bias at 5 and 45 C, bands 0 and 7, and it balances the fast bands (which need a rising current) against the slow bands (which need a nearly flat one). A NAND of two sensed copies drives the start-up, since either loop can sit at zero alone.
