# Prescaler divide-by-two failure

The first prescaler had the clock device of every latch at the supply end of its stack. At 5 GHz at tt its TSPC divide-by-two flip-flop toggled on every input cycle instead of every other one, and its output sat near 0.5 V between edges, so the prescaler divided by 2 and 2.5 instead of 4 and 5.

While the clock was low, the floating n-latch output shared its charge with the node between the two n-latch devices, which carries its own wire load, and fell from 0.70 V to 0.51 V. The next evaluation then started from mid-rail. Taking the flip-flop's data from the buffered half-rate clock instead of its own output, tried first, did not change this.

Every latch now has its clock device next to its output, so a floating output never meets a stack node, and the prescaler bench divides correctly to 28 GHz at tt. The buffered feedback was kept because it gives the p-latch node more hold margin; a run with the data taken from the flip-flop's own output again, and the clock devices next to the outputs, divided correctly to 14 GHz at tt, so the feedback point alone was not the cause.
