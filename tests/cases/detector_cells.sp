* two small cells for the device listing of the detector offset bench
.subckt pair vdd vss a b out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8
Nleft out a vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ first
Nright out b vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ second
Cw1 out vss {wire_cap*cap_factor}
.ends pair

.subckt nofins vdd vss a out
Nbad out a vss vss nmos_lvt
.ends nofins
