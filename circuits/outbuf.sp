.subckt outbuf vdd vss in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* stage 1
Nn1 b1 in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ equal to the pmos, a threshold near the middle of the n2 swing evens the duty
Np1 b1 in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the ring node

* stage 2
Nn2 b2 b1 vss vss nmos_lvt nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ fan-out of about 2.5
Np2 b2 b1 vdd vdd pmos_lvt nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ fan-out of about 2.5

* stage 3
Nn3 b3 b2 vss vss nmos_lvt nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_perimeter} pdej={13*fin_perimeter} $ fan-out of about 2.5
Np3 b3 b2 vdd vdd pmos_lvt nfin=13 asej={13*fin_area} adej={13*fin_area} psej={13*fin_perimeter} pdej={13*fin_perimeter} $ fan-out of about 2.5

* stage 4
Nn4 out b3 vss vss nmos_lvt nfin=33 asej={33*fin_area} adej={33*fin_area} psej={33*fin_perimeter} pdej={33*fin_perimeter} $ drives 20 fF at a fan-out of about 3
Np4 out b3 vdd vdd pmos_lvt nfin=33 asej={33*fin_area} adej={33*fin_area} psej={33*fin_perimeter} pdej={33*fin_perimeter} $ drives 20 fF at a fan-out of about 3

* wire loads
Cw1 b1 vss {wire_cap*cap_factor}
Cw2 b2 vss {wire_cap*cap_factor}
Cw3 b3 vss {wire_cap*cap_factor}
.ends outbuf
