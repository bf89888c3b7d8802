# XSPICE delays in the behavioural loop

In the first behavioural run the divider model advanced its one-hot count on only every sixth ring edge. The select therefore never opened after the release, every decision was early, and the integrator code fell by 1 code a cycle to 6.5 by the end of the run.

The cause was the XSPICE defaults. A d_dff adds a rise and fall delay of 1 ns to its clock delay, so a flop ignored the ring edges that came while its output change was pending. The d_cosim model likewise delays its outputs by 1 ns unless told otherwise, which a smoke test of the co-simulation showed.

Every XSPICE delay is now set explicitly: 1 ps inside the block models, 10 ps for the logic and its bridges. Note also that ngspice carries on and exits with code 0 when vvp cannot open or parse the compiled logic, so `benches.cosim.check_log` requires the logic's start-up line in the log and no vvp error.
