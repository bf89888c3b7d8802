.subckt refgate vdd vss in sel out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* NAND of the reference and the select
Nnin out in mid vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ reference next to the output, the late input
Nnsel mid sel vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ series pair doubled for a fast fall
Npin out in vdd vdd pmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ drives the replica stage
Npsel out sel vdd vdd pmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ drives the replica stage

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
.ends refgate
