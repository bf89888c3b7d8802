* two-level parent netlist for the supply split of the standby bench
.subckt inner vdd vss a b
Xfirst vdd vss a m leaf
Xload vss m band_bank
Cm m vss 1f
.ends inner

.subckt outer vdd vss in out
Xinner vdd vss in mid inner
Xdriver vdd vss mid sleep out
+ leaf
Cmid mid vss 1f
.ends outer
