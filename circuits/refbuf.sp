.subckt refbuf vdd vss in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* input inverter
Nn1 mid in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small input load
Np1 mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ threshold near mid-supply

* output inverter
Nn2 out mid vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the select gate and the logic
Np2 out mid vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the select gate and the logic

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
.ends refbuf
