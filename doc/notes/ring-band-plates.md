# Floating plates of the off band loads

The first tuning runs showed the ring period still creeping up by 2 to 3 % over the first 6 ns at bands 0 and 2, and a mux period shift of 0.54 ps, although a control run with the mux reference pin grounded gave the same 0.54 ps. At band 7, with every load switched on, the period was steady from the second cycle.

An off load is a capacitor from the ring node to a floating plate, with an off nmos from the plate to vss. The ring was held by sel with fb high in the operating point, so the plates of the fb bank started at 0 V with the node at vdd. Once the ring ran, those plates swung down to -0.35 V and recovered only through the weak reverse conduction of the off switch, over many nanoseconds. The frequency therefore depended on when it was measured, and the reference windows of the mux check fell at different points of that drift.

The bench now holds the ring with its own sleep input, which clamps n2 and fb low, and releases it at 10 ps. Every plate then starts at the level that a running ring keeps it at, and in that version of the ring the period was steady from the second cycle (188.27 ps through 6 ns at typical, band 2). The mux period shift fell to 0.005 ps with the reference toggling and 0.002 ps without it.
