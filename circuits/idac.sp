.subckt idac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* control inverters
Nsleepbp sleepb sleep vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nsleepbn sleepb sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nrelockbp relockb relock vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nrelockbn relockb relock vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter

* base current
Nbase sum nbias sbase vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ I0 of 100 units sets the slow end of each band
Nbaseon sbase sleepb vss vss nmos_lvt nfin=100 asej={100*fin_area} adej={100*fin_area} psej={100*fin_perimeter} pdej={100*fin_perimeter} $ cut-off in sleep, as wide as its mirror

* binary-weighted code currents
Nbit6 sum nbias s6 vss nmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ 64 units
Nbit6on s6 code6 vss vss nmos_lvt nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perimeter} pdej={64*fin_perimeter} $ switch as wide as its mirror
Nbit5 sum nbias s5 vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ 32 units
Nbit5on s5 code5 vss vss nmos_lvt nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perimeter} pdej={32*fin_perimeter} $ switch as wide as its mirror
Nbit4 sum nbias s4 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ 16 units
Nbit4on s4 code4 vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ switch as wide as its mirror
Nbit3 sum nbias s3 vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ 8 units
Nbit3on s3 code3 vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ switch as wide as its mirror
Nbit2 sum nbias s2 vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ 4 units
Nbit2on s2 code2 vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ switch as wide as its mirror
Nbit1 sum nbias s1 vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ 2 units
Nbit1on s1 code1 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ switch as wide as its mirror
Nbit0 sum nbias s0 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ 1 unit
Nbit0on s0 code0 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ switch as wide as its mirror

* pmos diode and the copy into the nmos diode
Npdiode sum sum vdd vdd pmos_lvt nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins against the 30-fin starving pmos keeps the starving light
Npcopy ndrain sum vdd vdd pmos_lvt nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ same current into the nmos diode
Nndiode ndrain ndrain vss vss nmos_lvt nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perimeter} pdej={7*fin_perimeter} $ 7 fins against the 30-fin starving nmos keeps the starving light

* low-pass on vp and vn, pole near 10 MHz
Rp sum vp {20e3*res_factor}
Cp vp vdd {0.8e-12*cap_factor}
Rn ndrain vn {20e3*res_factor}
Cn vn vss {0.8e-12*cap_factor}

* resistor bypass while relocking
Npbypn sum relock vp vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Npbypp sum relockb vp vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Nnbypn ndrain relock vn vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm
Nnbypp ndrain relockb vn vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 20 kohm

* sleep, starving devices off
Nvpoff vp sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls vp to vdd
Nsumoff sum sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls the pmos diode to vdd
Nvnoff vn sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls vn to vss
Nndoff ndrain sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pulls the nmos diode to vss

* wire loads
Cw1 sleepb vss {wire_cap*cap_factor}
Cw2 relockb vss {wire_cap*cap_factor}
Cw3 sbase vss {wire_cap*cap_factor}
Cw4 s6 vss {wire_cap*cap_factor}
Cw5 s5 vss {wire_cap*cap_factor}
Cw6 s4 vss {wire_cap*cap_factor}
Cw7 s3 vss {wire_cap*cap_factor}
Cw8 s2 vss {wire_cap*cap_factor}
Cw9 s1 vss {wire_cap*cap_factor}
Cw10 s0 vss {wire_cap*cap_factor}
Cw11 sum vss {wire_cap*cap_factor}
Cw12 ndrain vss {wire_cap*cap_factor}
.ends idac
