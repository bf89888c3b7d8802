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

* output diode, a DAC stack with its switch
Noutptat nbias pb vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ PTAT share
Noutctat nbias pc vdd vdd pmos_lvt nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perimeter} pdej={5*fin_perimeter} $ CTAT share
Noutswitch nbias sleepb sout vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ on top as in the DAC stacks, as wide as its stack
Noutdiode_1 sout nbias outstack_1 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ 6 DAC units: a third of the 21 of the first build, less a seventh for the current that the copies lose at the higher nbias
Noutdiode_2 outstack_1 nbias outstack_2 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_3 outstack_2 nbias outstack_3 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_4 outstack_3 nbias outstack_4 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_5 outstack_4 nbias outstack_5 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_6 outstack_5 nbias outstack_6 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_7 outstack_6 nbias outstack_7 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_8 outstack_7 nbias outstack_8 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_9 outstack_8 nbias outstack_9 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_10 outstack_9 nbias outstack_10 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_11 outstack_10 nbias outstack_11 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_12 outstack_11 nbias outstack_12 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_13 outstack_12 nbias outstack_13 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_14 outstack_13 nbias outstack_14 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_15 outstack_14 nbias outstack_15 vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack
Noutdiode_16 outstack_15 nbias vss vss nmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ one of 16 in series, as in a DAC stack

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

* nbias keeper in standby
* The whole bias kept alive draws about 15 uA. The keeper holds nbias within a few mV of its working level for about
* 1 uA, so the DAC's gates need no charging on wake, and the kick of the DAC stacks turning on is larger than its error.
Nkeepfeed keep_top sleepb vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ on in standby alone, small against Rkeep
Rkeep keep_top nbias {256e3*res_factor} $ about 1 uA into one fin of the stack, the density of the six-fin output stack at tt
Nkeepswitch nbias sleep keep_1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ closed in standby alone, so the keeper stack draws nothing awake
Nkeepdiode_1 keep_1 nbias keep_2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_2 keep_2 nbias keep_3 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_3 keep_3 nbias keep_4 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_4 keep_4 nbias keep_5 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_5 keep_5 nbias keep_6 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_6 keep_6 nbias keep_7 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_7 keep_7 nbias keep_8 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_8 keep_8 nbias keep_9 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_9 keep_9 nbias keep_10 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_10 keep_10 nbias keep_11 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_11 keep_11 nbias keep_12 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_12 keep_12 nbias keep_13 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_13 keep_13 nbias keep_14 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_14 keep_14 nbias keep_15 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_15 keep_15 nbias keep_16 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process
Nkeepdiode_16 keep_16 nbias vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one fin of the output stack's 16 in series, so nbias tracks the output stack over process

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
Cw14 outstack_1 vss {wire_cap*cap_factor}
Cw15 outstack_2 vss {wire_cap*cap_factor}
Cw16 outstack_3 vss {wire_cap*cap_factor}
Cw17 outstack_4 vss {wire_cap*cap_factor}
Cw18 outstack_5 vss {wire_cap*cap_factor}
Cw19 outstack_6 vss {wire_cap*cap_factor}
Cw20 outstack_7 vss {wire_cap*cap_factor}
Cw21 outstack_8 vss {wire_cap*cap_factor}
Cw22 outstack_9 vss {wire_cap*cap_factor}
Cw23 outstack_10 vss {wire_cap*cap_factor}
Cw24 outstack_11 vss {wire_cap*cap_factor}
Cw25 outstack_12 vss {wire_cap*cap_factor}
Cw26 outstack_13 vss {wire_cap*cap_factor}
Cw27 outstack_14 vss {wire_cap*cap_factor}
Cw28 outstack_15 vss {wire_cap*cap_factor}
Cw29 keep_top vss {wire_cap*cap_factor}
Cw30 keep_1 vss {wire_cap*cap_factor}
Cw31 keep_2 vss {wire_cap*cap_factor}
Cw32 keep_3 vss {wire_cap*cap_factor}
Cw33 keep_4 vss {wire_cap*cap_factor}
Cw34 keep_5 vss {wire_cap*cap_factor}
Cw35 keep_6 vss {wire_cap*cap_factor}
Cw36 keep_7 vss {wire_cap*cap_factor}
Cw37 keep_8 vss {wire_cap*cap_factor}
Cw38 keep_9 vss {wire_cap*cap_factor}
Cw39 keep_10 vss {wire_cap*cap_factor}
Cw40 keep_11 vss {wire_cap*cap_factor}
Cw41 keep_12 vss {wire_cap*cap_factor}
Cw42 keep_13 vss {wire_cap*cap_factor}
Cw43 keep_14 vss {wire_cap*cap_factor}
Cw44 keep_15 vss {wire_cap*cap_factor}
Cw45 keep_16 vss {wire_cap*cap_factor}
.ends bias
