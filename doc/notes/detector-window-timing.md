# Detector offset bench: select window opened too early

With the select window opened at a fixed time 0.4 ring half periods before the test edge, the fastest-band offset at tt moved from +0.26 ps to -0.12 ps when the window was opened 0.2 half periods earlier (schematic, tt, an earlier state of the ring cells). In the earlier case the window opened before the ring's previous falling edge had reached n1, so n1 rose through the reference path and the mux stack nodes entered the test edge in another state than they do in the loop.

The loop opens the window on a rising edge of n1, so the bench now takes the n1 rise from its closed-window run and opens the window 10 ps after it (sel first, selb 10 ps later).
