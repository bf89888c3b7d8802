.subckt pdbuf vdd vss in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* input inverter
Nnin mid in vss vss nmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ sees the rising pin edge, 7 mV sigma, and fast enough that its drive moves the delay little
Npin mid in vdd vdd pmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ half the pull-down, so the threshold sits below mid-supply where the mux pull-down turns on

* output inverter
Nnout out mid vss vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ sharp edge into about 150 fins of detector gate
Npout out mid vdd vdd pmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ rising edge into the detector clock and data

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
.ends pdbuf
