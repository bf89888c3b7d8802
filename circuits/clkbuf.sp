.subckt clkbuf vdd vss sleep in out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* taper X^n = CL / (Cox (Wp + Wn) Leff) with Cox = 34.5 fF/um2 (EOT 1 nm), 70.5 nm of gate width per fin
* and Leff = 26 nm, so 0.063 fF per fin
* CL = 10 fins of prescaler clock gates (0.63 fF) and 0.15 fF of wire, 0.78 fF
* first stage 2 + 2 fins (0.25 fF), n = 2 so that the buffer does not invert, X = 1.76

* sleep inverter
Nsleepb_p sleepb sleep vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static control
Nsleepb_n sleepb sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ static control

* first stage, a NAND with sleepb, so the clock is held low in standby
Nfirst_p mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ first stage, light load on the ring tap
Nfirst_ps mid sleepb vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ holds mid high in standby
Nfirst_n mid in first_s vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ doubled for the series pair, clock next to the output
Nfirst_ns first_s sleepb vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ doubled for the series pair
Nlast_p out mid vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ X times the first stage, rounded up to whole fins
Nlast_n out mid vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ X times the first stage, rounded up to whole fins

* wire loads
Cw_mid mid vss {wire_cap*cap_factor}
Cw_sleepb sleepb vss {wire_cap*cap_factor}
Cw_first_s first_s vss {wire_cap*cap_factor}
.ends clkbuf
