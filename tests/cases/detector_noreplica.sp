* a reference buffer without the replica stage
.subckt starved_inv vdd vss in out vn vp sleep
Npinv out in vdd vdd pmos_lvt nfin=30
Nninv out in vss vss nmos_lvt nfin=24
.ends starved_inv

.subckt refbuf vdd vss vn vp sleep in ref_r ref_g
Nn1 mid in vss vss nmos_lvt nfin=2
Nninv ref_g mid vss vss nmos_lvt nfin=20
.ends refbuf
