.subckt pdbuf vdd vss in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* input inverter
Nnin mid in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ two fins, all the ring node can carry
Npin mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ equal to the pull-down, threshold near mid-supply

* output inverter
Nnout out mid vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ fan-out of four from the input inverter
Npout out mid vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp rising edge into the detector

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
.ends pdbuf
