.subckt band_bank vss node band2 band1 band0
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* switched loads, load k on when band >= k; one copy sits on n2, one on fb and one on ref_g in refbuf
* Each switch is sized for a time constant near 5 ps with its load. With 6-fin switches a load settled through its
* switch in 20 to 200 ps, so a node reversed soon after its crossing still carried its load's charge from the cycle
* before (doc/notes/loop-period-two-instability.md). Switches wider than that only add junction load while off,
* which slowed band 0 by about 10 % at ss (doc/notes/ring-slow-corner-speed.md).
C1 node x1 {9.16e-15*cap_factor}
C2 node x2 {6.64e-15*cap_factor}
C3 node x3 {15.88e-15*cap_factor}
C4 node x4 {1.68e-15*cap_factor}
C5 node x5 {21.31e-15*cap_factor}
C6 node x6 {18.62e-15*cap_factor}
C7 node x7 {50.82e-15*cap_factor}

* load 1, band2 or band1 or band0
N1a x1 band0 vss vss nmos_lvt nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ one switch of three in parallel, each sized alone for the load's time constant
N1b x1 band1 vss vss nmos_lvt nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ one switch of three in parallel, each sized alone for the load's time constant
N1c x1 band2 vss vss nmos_lvt nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perimeter} pdej={10*fin_perimeter} $ one switch of three in parallel, each sized alone for the load's time constant

* load 2, band2 or band1
N2a x2 band1 vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one switch of two in parallel, each sized alone for the load's time constant
N2b x2 band2 vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ one switch of two in parallel, each sized alone for the load's time constant

* load 3, band2 or (band1 and band0)
N3a x3 band2 vss vss nmos_lvt nfin=18 asej={18*fin_area} adej={18*fin_area} psej={18*fin_perimeter} pdej={18*fin_perimeter} $ single-device branch, sized for the load's time constant
N3b x3 band1 s3 vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ series pair, small so that s3 adds little load
N3c s3 band0 vss vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ series pair, small so that s3 adds little load

* load 4, band2
N4a x4 band2 vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ single switch on the smallest load

* load 5, band2 and (band1 or band0)
* Every series network has band2 next to its load, so that a half-on network only loads the node in band 4 and above.
N5a x5 band2 s5 vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ series device next to the load
N5b s5 band1 vss vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ one of the parallel pair
N5c s5 band0 vss vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ one of the parallel pair

* load 6, band2 and band1
N6a x6 band2 s6 vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ series device next to the load
N6b s6 band1 vss vss nmos_lvt nfin=36 asej={36*fin_area} adej={36*fin_area} psej={36*fin_perimeter} pdej={36*fin_perimeter} $ series device

* load 7, band2 and band1 and band0
N7a x7 band2 s7a vss nmos_lvt nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ three in series on the largest load
N7b s7a band1 s7b vss nmos_lvt nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ three in series on the largest load
N7c s7b band0 vss vss nmos_lvt nfin=54 asej={54*fin_area} adej={54*fin_area} psej={54*fin_perimeter} pdej={54*fin_perimeter} $ three in series on the largest load

* wire loads
Cw1 x1 vss {wire_cap*cap_factor}
Cw2 x2 vss {wire_cap*cap_factor}
Cw3 x3 vss {wire_cap*cap_factor}
Cw4 x4 vss {wire_cap*cap_factor}
Cw5 x5 vss {wire_cap*cap_factor}
Cw6 x6 vss {wire_cap*cap_factor}
Cw7 x7 vss {wire_cap*cap_factor}
Cw8 s3 vss {wire_cap*cap_factor}
Cw9 s5 vss {wire_cap*cap_factor}
Cw10 s6 vss {wire_cap*cap_factor}
Cw11 s7a vss {wire_cap*cap_factor}
Cw12 s7b vss {wire_cap*cap_factor}
.ends band_bank
