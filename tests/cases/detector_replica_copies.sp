* a replica of three copies, one of them short of a device
.subckt starved_inv vdd vss in out vn vp sleep
Npinv out in vdd vdd pmos_lvt nfin=30
Nninv out in vss vss nmos_lvt nfin=24
.ends starved_inv

.subckt refbuf vdd vss vn vp sleep in ref_r ref_g
Nn1 mid in vss vss nmos_lvt nfin=2
Npinv_a ref_g mid vdd vdd pmos_lvt nfin=30
Nninv_a ref_g mid vss vss nmos_lvt nfin=24
Npinv_b ref_g mid vdd vdd pmos_lvt nfin=30
Nninv_b ref_g mid vss vss nmos_lvt nfin=24
Npinv_c ref_g mid vdd vdd pmos_lvt nfin=30
.ends refbuf
