.subckt refbuf vdd vss vn vp sleep in ref_r ref_g
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* input inverter
Nn1 mid in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small input load
Np1 mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ threshold near mid-supply

* ref_r driver
Nn2 ref_r mid vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the logic clock buffer and retime
Np2 ref_r mid vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the logic clock buffer and retime

* replica driver, inverts ref_r into the replica stage as n2 drives the third ring stage
Nn3 ref_rb ref_r vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the replica input
Np3 ref_rb ref_r vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the replica input

* replica of the third ring stage, the same devices as starved_inv, so ref_g has the edge of fb
Npstarve phead vp vdd vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Nnstarve nhead vn vss vss nmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Npsleep psupply sleep phead vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv, cuts the pull-up in standby
Nclamp ref_g sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ holds ref_g low in standby
Npinv ref_g ref_rb psupply vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Nninv ref_g ref_rb nhead vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ as starved_inv

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
Cw2 ref_rb vss {wire_cap*cap_factor}
Cw3 phead vss {wire_cap*cap_factor}
Cw4 psupply vss {wire_cap*cap_factor}
Cw5 nhead vss {wire_cap*cap_factor}
.ends refbuf
