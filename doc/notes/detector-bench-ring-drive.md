# Detector offset bench: fb from a source-driven chain

The first version of the bench through the real reference path drove fb from stage 3 whose input came from stage 2 with both band banks on its output, driven by a source through 1 kΩ with pulses at the ring's half period. On the cells of main at f38128a (tt, schematic, scratch run), stage 2 could not swing its output in a half period at band 6 code 40 and band 1 code 40: fb reached 0.41 V and 0.59 V instead of the supply, and n1 did not rise before the test edge, so the bench stopped. Driven from a source, stage 2 starts from a rail and never reaches the smaller swing that it settles to in the running ring.

fb now comes from the ring itself, running free after the release of stages 2 and 3, and the third rising fb edge is the test edge. Its edge and history are those of the running ring at the operating band and code, and the reference path is unchanged.
