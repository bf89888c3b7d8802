# Prescaler state logic inside the p-latch

The first state machine of the prescaler put each next-state function into the p-latch of its flip-flop, as the E-TSPC prescalers of "Study and Design of Dual-Modulus Prescaler Circuits in CMOS Technology" (section 3.5.3) do with N-MOS like blocks. After reset the counter left state 110 correctly and then went back to 110 within the same half-rate cycle, so the second prescaler period after reset came out about two input cycles short.

The p-latch node of flip-flop A floats while the half-rate clock is high. When the new state turned on the top device of its three-device pull-down stack, the stack nodes below, charged in the previous phase and carrying their wire loads, lifted the floating node from 0 V to 0.38 V, and the n-dynamic stage behind it discharged slowly and flipped A.

The next-state functions are now static gates at half rate ahead of single-device p-latches, which have no stack node on the floating side. The state machine has the half-rate period less two gate delays for this logic, which leaves ample margin at the ring's top frequency.
