* small stand-ins of the matched cells for the device order of the detector offset bench
.subckt bbpd vdd vss clk d early
Nsind sx d vss vss nmos_lvt nfin=12
Nsinc sy clk vss vss nmos_lvt nfin=12
.ends bbpd

.subckt pdbuf vdd vss in out
Nnin mid in vss vss nmos_lvt nfin=6
Npin mid in vdd vdd pmos_lvt nfin=3
.ends pdbuf

.subckt inj_mux vdd vss fb ref_g sel selb n1
Nnfb1 n1 fb vss vss nmos_lvt nfin=8
.ends inj_mux

.subckt starved_inv vdd vss in out vn vp sleep
Npinv out in vdd vdd pmos_lvt nfin=30
Nninv out in vss vss nmos_lvt nfin=24
.ends starved_inv

* the replica is sized apart from stage 3, and the input buffer comes first
.subckt refbuf vdd vss vn vp sleep in ref_r ref_g
Nn1 mid in vss vss nmos_lvt nfin=2
Nninv ref_g mid vss vss nmos_lvt nfin=20
Npinv ref_g mid vdd vdd pmos_lvt nfin=25
.ends refbuf

.subckt retime vdd vss n1 tc ref inj_en rst sel selb miss
Nselb_n1 selb n1 selb_e vss nmos_lvt nfin=10
Nsel_p sel selb vdd vdd pmos_lvt nfin=20
.ends retime
