# Operating point of the free-running deck

With the real retime block on n1, the operating point of the free-running deck failed at some bands and temperatures (gmin stepping, source stepping and the transient operating point all gave up). Removing the retime instance alone made it converge. Its TSPC gates leave nodes without a DC path while n1 is static, and setting only n1 in .ic made it worse.

The deck now sets rshunt to 10 GΩ, which puts 70 pA at vdd on every node, 0.07 % of the smallest DAC unit current, and starts the ring from its sleep input instead of an initial condition. Every run of the tuning bench since then has converged.
