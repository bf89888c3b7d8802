.subckt clkbuf vdd vss in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* taper X^n = CL / (Cox (Wp + Wn) Leff) with Cox = 34.5 fF/um2 (EOT 1 nm), 70.5 nm of gate width per fin
* and Leff = 26 nm, so 0.063 fF per fin
* CL = 10 fins of prescaler clock gates (0.63 fF) and 0.15 fF of wire, 0.78 fF
* first stage 2 + 2 fins (0.25 fF), n = 2 so that the buffer does not invert, X = 1.76
Nfirst_p mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ first stage, light load on the ring tap
Nfirst_n mid in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ first stage, light load on the ring tap
Nlast_p out mid vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ X times the first stage, rounded up to whole fins
Nlast_n out mid vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ X times the first stage, rounded up to whole fins

* wire loads
Cw_mid mid vss {wire_cap*cap_factor}
.ends clkbuf
