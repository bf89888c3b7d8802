# Detector offset bench: operating point through gmin stepping

The operating point of the offset deck did not converge by plain Newton iteration, and in one mismatch sample the gmin stepping that followed printed a singular matrix warning on an internal node of the mux. ngspice recovered, but sim/spice.py then treated that warning as a failed run, so the bench stopped. It no longer does, since a failed transient is caught by its own messages.

The deck now gives .nodeset values for the idle levels of the chains, the mux output, the buffer outputs and the detector's amplifier and latch nodes. The operating point then converges without gmin stepping.
