.subckt refbuf vdd vss vn vp sleep relock in ref_r ref_g
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* input inverter
Nn1 mid in vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small input load
Np1 mid in vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ threshold near mid-supply

* ref_r driver
Nn2 ref_r mid vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the logic clock buffer and retime
Np2 ref_r mid vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ sharp edge into the logic clock buffer and retime

* replica driver, a NAND of ref_r and sleep_b that inverts ref_r into the replica stage as n2 drives the third
* ring stage, and holds ref_rb high in standby so the starved-off replica gates do not toggle
Nn3 ref_rb ref_r n3_tail vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ series pair, twice the old 8-fin inverter so the fall of ref_rb is unchanged
Nn3s n3_tail sleep_b vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ series pair, twice the old 8-fin inverter so the fall of ref_rb is unchanged
Np3 ref_rb ref_r vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ drives the three replica inputs
Np3s ref_rb sleep_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ holds ref_rb high in standby, a static level

* starving gates of the replica, isolated from vn and vp
* The replica's starved source nodes sit at a level that follows ref_g, so each reference edge moves charge
* through the starving devices' overlap capacitance. Without the resistors that charge reached the ring's vn and
* vp, and the ring's period followed the reference level.
Rvn vn vn_replica {50e3*res_factor} $ with Cvn, a time constant well above the reference period
Rvp vp vp_replica {50e3*res_factor} $ with Cvp, a time constant well above the reference period
Cvn vn_replica vss {200e-15*cap_factor} $ takes the replica's kick, so its own bias moves little
Cvp vp_replica vss {200e-15*cap_factor} $ takes the replica's kick, so its own bias moves little

* resistor bypass while relocking, so the replica's gates wake with vn and vp
* Closed, it also passes the replica's kick to vn and vp, so relock must be low in tracking.
Nrelockbn relockb relock vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nrelockbp relockb relock vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum inverter
Nbypassn_n vn relock vn_replica vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 50 kohm
Nbypassn_p vn relockb vn_replica vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 50 kohm
Nbypassp_n vp relock vp_replica vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 50 kohm
Nbypassp_p vp relockb vp_replica vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ transmission gate, low resistance against 50 kohm

* sleep of the replica through its own buffer, so its kick lands on a local driven node and not on the sleep net of
* the ring's stages
Nns1 sleep_b sleep vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small load on the shared sleep net
Nps1 sleep_b sleep vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ small load on the shared sleep net
Nns2 sleep_replica sleep_b vss vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ holds the replica's sleep gates low against their kick
Nps2 sleep_replica sleep_b vdd vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ drives the replica's sleep gates high in standby

* replica of the third ring stage, three copies of the starved_inv devices as in the ring, so ref_g has the edge of fb
Npstarve_a phead_a vp_replica vdd vdd pmos_lvt nfin=76 asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter} $ as starved_inv
Nnstarve_a nhead_a vn_replica vss vss nmos_lvt nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_perimeter} pdej={88*fin_perimeter} $ as starved_inv
Npsleep_a psupply_a sleep_replica phead_a vdd pmos_lvt nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ as starved_inv, cuts the pull-up in standby
Nclamp_a ref_g sleep_replica vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as starved_inv, holds ref_g low in standby
Npinv_a ref_g ref_rb psupply_a vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Nninv_a ref_g ref_rb nhead_a vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ as starved_inv
Npfb_a psupply_a ref_g vss vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv
Nnfb_a nhead_a ref_g vdd vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv

Npstarve_b phead_b vp_replica vdd vdd pmos_lvt nfin=76 asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter} $ as starved_inv
Nnstarve_b nhead_b vn_replica vss vss nmos_lvt nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_perimeter} pdej={88*fin_perimeter} $ as starved_inv
Npsleep_b psupply_b sleep_replica phead_b vdd pmos_lvt nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ as starved_inv, cuts the pull-up in standby
Nclamp_b ref_g sleep_replica vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as starved_inv, holds ref_g low in standby
Npinv_b ref_g ref_rb psupply_b vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Nninv_b ref_g ref_rb nhead_b vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ as starved_inv
Npfb_b psupply_b ref_g vss vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv
Nnfb_b nhead_b ref_g vdd vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv

Npstarve_c phead_c vp_replica vdd vdd pmos_lvt nfin=76 asej={76*fin_area} adej={76*fin_area} psej={76*fin_perimeter} pdej={76*fin_perimeter} $ as starved_inv
Nnstarve_c nhead_c vn_replica vss vss nmos_lvt nfin=88 asej={88*fin_area} adej={88*fin_area} psej={88*fin_perimeter} pdej={88*fin_perimeter} $ as starved_inv
Npsleep_c psupply_c sleep_replica phead_c vdd pmos_lvt nfin=60 asej={60*fin_area} adej={60*fin_area} psej={60*fin_perimeter} pdej={60*fin_perimeter} $ as starved_inv, cuts the pull-up in standby
Nclamp_c ref_g sleep_replica vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ as starved_inv, holds ref_g low in standby
Npinv_c ref_g ref_rb psupply_c vdd pmos_lvt nfin=30 asej={30*fin_area} adej={30*fin_area} psej={30*fin_perimeter} pdej={30*fin_perimeter} $ as starved_inv
Nninv_c ref_g ref_rb nhead_c vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ as starved_inv
Npfb_c psupply_c ref_g vss vdd pmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv
Nnfb_c nhead_c ref_g vdd vss nmos_lvt nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perimeter} pdej={8*fin_perimeter} $ as starved_inv

* wire loads
Cw1 mid vss {wire_cap*cap_factor}
Cw2 ref_rb vss {wire_cap*cap_factor}
Cw15 vn_replica vss {wire_cap*cap_factor}
Cw16 vp_replica vss {wire_cap*cap_factor}
Cw17 sleep_replica vss {wire_cap*cap_factor}
Cw18 sleep_b vss {wire_cap*cap_factor}
Cw19 n3_tail vss {wire_cap*cap_factor}
Cw20 relockb vss {wire_cap*cap_factor}
Cw3 phead_a vss {wire_cap*cap_factor}
Cw4 psupply_a vss {wire_cap*cap_factor}
Cw5 nhead_a vss {wire_cap*cap_factor}
Cw6 phead_b vss {wire_cap*cap_factor}
Cw7 psupply_b vss {wire_cap*cap_factor}
Cw8 nhead_b vss {wire_cap*cap_factor}
Cw9 phead_c vss {wire_cap*cap_factor}
Cw10 psupply_c vss {wire_cap*cap_factor}
Cw11 nhead_c vss {wire_cap*cap_factor}
.ends refbuf
