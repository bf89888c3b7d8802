# Window-miss flop in lock

In the first closed-loop run at tt the miss flag stayed high for about 20 cycles after the ring had reached the reference, and since a miss forces a late decision, the code kept rising until the ring ran 4 ps fast. The log showed miss reported whenever the reference rose less than about 14 ps after sel, while in lock the reference rises only about 12 ps after sel (the select margin at tt). The TSPC flop reads a data edge that arrives within its evaluation time after the clock as already high.

The flop now samples ref_r through two stacked inverters of about that delay, so that it reports a reference that rose before sel. A reference that rises up to a few picoseconds before sel is no longer flagged, and there the injection follows sel. In that case the detector still decides late, because the ring's own edge then comes after sel's, so the code moves the right way. The margin itself stays below the 15 ps that the plan asks for at every corner, and below zero at ss (divider-retime-margin.md).
