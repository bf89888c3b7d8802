.subckt bias vdd vss sleep nbias
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* sleep inverter
Nsleepbp sleepb sleep vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nsleepbn sleepb sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter

* beta multiplier in weak inversion, PTAT current
Ncore1 g1 g1 vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ unit diode
Ncore2 pb g1 rs vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ eight times the diode, sets the PTAT voltage on R1
Nmirror3 pb pb vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ diode of the pmos mirror
Nmirror4 g1 pb vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ returns the current to the unit diode
R1 rs vss {25e3*res_factor}

* Vgs/R loop, CTAT current
Nctat1 pc pc vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ diode of the pmos mirror
Nctat2 pc y x vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ follower that holds the sense Vgs on R3
Nctat3 y pc vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ mirror into the sense device
Nctat4 y x vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ low current density for a steep Vgs against temperature
R3 x vss {190e3*res_factor}

* output diode, matched to a DAC unit with its switch
Noutptat nbias pb vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ PTAT share
Noutctat nbias pc vdd vdd pmos_lvt nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ CTAT share
Noutdiode nbias nbias sout vss nmos_lvt nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ 21 DAC units, so one unit is a 21st of the output current
Noutswitch sout sleepb vss vss nmos_lvt nfin=21 asej={21*fin_area} adej={21*fin_area} psej={21*fin_perimeter} pdej={21*fin_perimeter} $ same as the DAC bit switches

* start-up, kicks both loops until copies of both currents appear
Nsenseptat on1 pb vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ quarter of the PTAT current into Rsense1
Rsense1 on1 vss {1e6*res_factor}
Nsensectat on2 pc vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ half the CTAT current into Rsense2
Rsense2 on2 vss {1e6*res_factor}
Nstartp st1 sleep vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ cuts the gate in sleep
Nstartp1 st on1 st1 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum NAND
Nstartp2 st on2 st1 vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum NAND
Nstartn1 st on1 st2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum NAND
Nstartn2 st2 on2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum NAND
Nstartoff st sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ holds the start-up off in sleep
Nkickptat pb st g1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ pulls pb down and feeds the unit diode
Nkickctat pc st x vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ pulls pc down and feeds R3

* power-down
Npboff pb sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ PTAT mirror gates to vdd
Npcoff pc sleepb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ CTAT mirror gates to vdd
Ng1off g1 sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ core gate to vss
Nyoff y sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ follower gate to vss
Nnbiasoff nbias sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ DAC mirror gates to vss

* wire loads
Cw1 sleepb vss {wire_cap*cap_factor}
Cw2 g1 vss {wire_cap*cap_factor}
Cw3 pb vss {wire_cap*cap_factor}
Cw4 rs vss {wire_cap*cap_factor}
Cw5 pc vss {wire_cap*cap_factor}
Cw6 x vss {wire_cap*cap_factor}
Cw7 y vss {wire_cap*cap_factor}
Cw8 sout vss {wire_cap*cap_factor}
Cw9 on1 vss {wire_cap*cap_factor}
Cw10 on2 vss {wire_cap*cap_factor}
Cw11 st1 vss {wire_cap*cap_factor}
Cw12 st2 vss {wire_cap*cap_factor}
Cw13 st vss {wire_cap*cap_factor}
.ends bias
