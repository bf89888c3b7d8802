.subckt starved_inv vdd vss in out vn vp sleep
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* starving devices, single, since a stack leaves too little headroom at 0.7 V
Npstarve phead vp vdd vdd pmos_lvt nfin=76 asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter} $ sets the rise current, 76 fins against the 40-fin DAC pmos diode, under the nmos ratio to centre the duty
Nnstarve nhead vn vss vss nmos_lvt nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_perimeter} pdej={88*fin_perimeter} $ sets the fall current, 88 fins against the 14-fin DAC nmos diode

* sleep cut-off and output clamp
Npsleep psupply sleep phead vdd pmos_lvt nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ twice the inverter pmos, so that at high codes its drop does not slow the rise and lower the duty
Nclamp out sleep vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ small pull-down holds out low in sleep

* inverter
Npinv out in psupply vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ rise drive under the starving current
Nninv out in nhead vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ fall drive, weaker than the pmos to even the duty

* hysteresis
* A slow input would otherwise turn round a fixed time after it crosses the threshold, so that a heavy band only
* shrinks the swing of n2 and the frequency stops falling. The feedback pair moves the threshold away from
* the input, so the swing and the period keep following the band load.
Npfb psupply out vss vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ pulls the inverter pmos source down while out is low, lowering the falling threshold
Nnfb nhead out vdd vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ lifts the inverter nmos source while out is high, raising the rising threshold

* wire loads
Cw1 phead vss {wire_cap*cap_factor}
Cw2 psupply vss {wire_cap*cap_factor}
Cw3 nhead vss {wire_cap*cap_factor}
.ends starved_inv
