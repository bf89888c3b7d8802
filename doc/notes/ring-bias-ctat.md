# CTAT part of the bias

The first bias put the CTAT resistor across the gate of the beta multiplier's unit diode, so that the core current would carry a share of Vgs/R. The output current then rose faster with temperature, not slower (3900 to 6900 ppm/K as the resistor was made smaller), because the resistor takes current from the unit diode and raises the PTAT voltage that the loop sets on R1. A smaller resistor also left the loop without a solution of its own, held up only by the start-up.

The fix is a separate Vgs/R loop, whose sense device runs at a low current density for a steep Vgs against temperature, and the two currents are mixed by pmos copies at the output (4 fins PTAT, 5 fins CTAT). The share came from free-running rings with all-PTAT and all-CTAT bias at 5 and 45 C, bands 0 and 7, and it balances the fast bands (which need a rising current) against the slow bands (which need a nearly flat one). A NAND of two sensed copies drives the start-up, since either loop can sit at zero alone.

The output diode later became a DAC stack (16 devices of 6 fins in series, with a 6-fin switch on top) to match the segmented DAC, whose unit runs at about 1 µA (doc/notes/dac-segmented.md). nbias rose from 0.22 V to about 0.45 V, so the PTAT and CTAT copies keep less drain voltage and give about a fifth less current than into the 21-fin diode of the first build (5.6 µA against 7.0 µA at tt). The mix of the copies is unchanged. Over 20 C the DAC current at a fixed code now rises about 0.7 % less than before (0.6 to 1.8 codes from code 0 to code 127, DC operating points at tt, doc/notes/dac-segmented.md).
